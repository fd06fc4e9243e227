* Clock buffer: clk in phase with clk_in and clkb opposite, edges aligned, and the merge pulse
.subckt clock_buffer clk_in clk clkb hold vdd vss

* INPUT STAGE
xn0 n0 clk_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small load on clk_in
xp0 n0 clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the nmos for equal edges
xn1 common n0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; fan-out of about 3
xp1 common n0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; twice the nmos for equal edges

* SPLIT
* The pass gate stands in for one inverter delay, so both branches have two stages.
xna inverted common vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  ; fan-out of about 3 into the output driver
xpa inverted common vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  ; twice the nmos for equal edges
xnpass common vdd passed vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; falling pass, sized against xpa for equal delay
xppass common vss passed vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; rising pass, sized against xna for equal delay

* ALIGNMENT
xnlock inverted passed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; a quarter of the split stage, pulls the two edges together
xplock inverted passed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; a quarter of the split stage, pulls the two edges together
xnlockb passed inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; a quarter of the split stage, pulls the two edges together
xplockb passed inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; a quarter of the split stage, pulls the two edges together

* OUTPUT DRIVERS
* clk also carries the delay line clock pins, so its driver is the larger one.
xnclk clk inverted vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  ; about 150 ps edges into 0.45 pF at ss_cold
xpclk clk inverted vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4  ; three times the nmos, pmos edges as fast as nmos edges
xnclkb clkb passed vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4 mult=4  ; about 150 ps edges into 0.38 pF at ss_cold
xpclkb clkb passed vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 m=4 mult=4  ; three times the nmos, pmos edges as fast as nmos edges

* MERGE PULSE
* hold is low for about 4 ns after every falling clock edge, and every tap keeps both
* switches on meanwhile. Each tap then drops exactly one switch gate into vlow on every
* clock, whatever its bit does. One generator serves all taps, so every tap releases at
* the same instant and the pulse's length is a common gain, not a spread of tap weights.
xpslow slow clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; resets slow while clk is high
xnslow slow clkb starve vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnstarve starve vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; long channel at full gate drive sets the discharge
xcslow vss slow vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; about 50 fF, sets the pulse length with xnstarve
xnlate late slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; squares up the slow ramp
xplate late slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84
xnopen1 open passed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; nor of passed and late, high while the pulse lasts
xnopen2 open late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpopen1 openstack passed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; two in series, four times the nmos
xpopen2 open late openstack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhold hold open vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=2 mult=2  ; half the clkb driver for the select gates of 32 taps
xphold hold open vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 m=2 mult=2
.ends clock_buffer
