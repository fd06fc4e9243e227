* Tap: retiming latch, low-crossing driver, lvt switch pair and cascode pair
.subckt tap d clk clkb vlow vcasc tail outp outn vdd vss units=1

* INPUT BUFFER
xnin1 dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, buffers the 1 kOhm input
xpin1 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; twice the nmos for equal edges
xnin2 dp dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum
xpin2 dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; twice the nmos for equal edges

* LATCH
* Both sides are written through equal pass gates while clk is low, so q and qb move together.
xnpassq q clkb dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, small clock load
xppassq q clk dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, small clock load
xnpassqb qb clkb dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, small clock load
xppassqb qb clk dn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, small clock load
xnkeepq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; L 0.5 keeps the keeper weaker than the pass gates
xpkeepq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; L 0.5 keeps the keeper weaker than the pass gates
xnkeepqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; L 0.5 keeps the keeper weaker than the pass gates
xpkeepqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; L 0.5 keeps the keeper weaker than the pass gates

* DRIVERS
* Each pull-up is in series with a pmos gated by the other switch gate, so a switch gate
* rises only after the other one has fallen. The gates cross low and the tail never floats.
xndrivep gatep q vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 0.3 ns fall into a 23-unit switch gate
xpdrivep gatep q stackp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, the slow rise is wanted
xplockp stackp gaten vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, in series with the pull-up
xndriven gaten qb vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 0.3 ns fall into a 23-unit switch gate
xpdriven gaten qb stackn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, the slow rise is wanted
xplockn stackn gatep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, in series with the pull-up

* SWITCHES AND CASCODES
* One device per tap unit, with mult for the mismatch of the whole group. The well of all
* four is tied to tail to keep the lvt thresholds low enough for the stack at ss_cold.
xswitchp midp gatep tail tail sky130_fd_pr__pfet_01v8_lvt w=0.46 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 m={units} mult={units}  ; gm/ID 10 at L 0.5, table pfet_01v8_lvt, short for a small gate charge
xswitchn midn gaten tail tail sky130_fd_pr__pfet_01v8_lvt w=0.46 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 m={units} mult={units}  ; gm/ID 10 at L 0.5, table pfet_01v8_lvt, short for a small gate charge
xcascodep outp vcasc midp tail sky130_fd_pr__pfet_01v8_lvt w=0.85 l=1 nf=1 ad=0.25 as=0.25 pd=2.28 ps=2.28 m={units} mult={units}  ; gm/ID 10 at L 1, table pfet_01v8_lvt, low Vdsat for the 0.62 V output
xcascoden outn vcasc midn tail sky130_fd_pr__pfet_01v8_lvt w=0.85 l=1 nf=1 ad=0.25 as=0.25 pd=2.28 ps=2.28 m={units} mult={units}  ; gm/ID 10 at L 1, table pfet_01v8_lvt, low Vdsat for the 0.62 V output
.ends tap
