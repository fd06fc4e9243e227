* Two-stage Miller op-amp of the V-to-I loop
.subckt opamp vdd vss inp inn out start start_b

* TAIL BIAS
* Beta multiplier on lvt devices, so it runs from about 1.1 V at ss_cold.
xb1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  ; gm/ID 10 at L 2, table pfet_01v8_lvt
xb2 ng pg sb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8  ; 4 x xb1, gm/ID 16 at L 2, table pfet_01v8_lvt
xrb vdd sb vss sky130_fd_pr__res_high_po_0p69 l=169 mult=1 m=1  ; 80 kOhm, 1.2 uA a branch at tt
xb3 pg ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1  ; gm/ID 15 at L 2, table nfet_01v8
xb4 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1  ; gm/ID 15 at L 2, table nfet_01v8

* START-UP
* kick is high while the beta multiplier carries no current. It pulls pg to vss, because
* the tail gates couple pg up with the supply ramp and a weak injection from pg into ng
* left the tail dead until 1.6 V at ss_cold. It also ties n1 to out, so the Miller
* capacitor holds no charge when the stage wakes up.
xs1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1  ; weak pull-up, 0.5 uA at tt
xs2 kick ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1  ; copy of xb4, beats xs1 once biased
xs3 pg kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1  ; narrow, only has to beat the coupling of pg to the ramp
xs5 n1 kick out vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
* start is the bias's own start-up pulse, which holds out low while the supply comes up,
* and start_b its complement. Meanwhile this gate ties n1 to d1, so both mirror halves are
* diodes and n1 sits at its balanced level, whatever charge a power-down left on xcc and
* xcd. When start falls the stage takes over from that level, not from a first stage
* wound up against its rail.
xs6 n1 start d1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1  ; lvt, so start at 1.2 V passes the 0.7 V of the mirror at ss_cold
xs7 n1 start_b d1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1  ; lvt at its shortest, passes the level while start is still rising

* INPUT STAGE
* One tail, so its mismatch and noise are common mode. The source resistors cut gm to
* about 15 uS while 6 uA keeps the slew rate that start-up needs, and the pair and the
* mirror are large for offset (about 1.3 mV sigma at the input) and flicker noise.
xtail tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10  ; 6 uA, gm/ID 10 at L 2, table pfet_01v8_lvt
xr1 tail s1 vss sky130_fd_pr__res_high_po_0p69 l=84 mult=1 m=1  ; 40 kOhm, 0.12 V at 3 uA
xr2 tail s2 vss sky130_fd_pr__res_high_po_0p69 l=84 mult=1 m=1  ; 40 kOhm, 0.5 mV sigma of offset
xp1 d1 inn s1 tail sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4  ; W 48, gm/ID 12 at L 8, both in one well on tail
xp2 n1 inp s2 tail sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4  ; W 48, gm/ID 12 at L 8
xm1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  ; gm/ID 14 at L 16, near xo1's, so n1 sits at the level of d1
xm2 n1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  ; 0.8 mV sigma at the input, gm_m/gm 2.8

* OUTPUT STAGE
xo1 out n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=18 mult=18  ; gm/ID 15 at L 2, table nfet_01v8, output pole near 2 MHz with the tap gates on
xo2 out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=75 mult=75  ; 45 uA, gm/ID 10 at L 2, table pfet_01v8_lvt

* COMPENSATION
xrz out cz vss sky130_fd_pr__res_high_po_0p69 l=15.9 mult=1 m=1  ; 8 kOhm, zero near the output pole while the bypass holds the tap gates on vbp
xcc cz n1 sky130_fd_pr__cap_mim_m3_1 w=63 l=63 mult=1 m=1  ; 8 pF, crossover 0.6 to 0.8 MHz

* SUPPLY RAMP
* The gate line rides the supply, so on a ramp xcc draws a current from n1 that the
* input would otherwise have to supply with a 0.1 V error. xcd injects a like current
* into the mirror, which takes it out of n1. xcd also slows the mirror pole, and while the
* bypass holds the tap gates on vbp the loop then rang when a 1.89 V ramp stopped. A
* quarter of xcc leaves that undershoot under 1% (4 pF gave 2.5% at ff, 85 C, high RC).
xcd vdd d1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1  ; 2 pF
.ends opamp
