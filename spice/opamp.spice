* Two-stage Miller op-amp of the V-to-I loop
.subckt opamp vdd vss inp inn out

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

* INPUT STAGE
* Split tails with a resistor between the sources cut gm to about 8 uS, so the
* compensation capacitor stays near 10 pF while the tail nodes keep 0.36 V at ss_cold.
xt1 s1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5  ; 3 uA, gm/ID 10 at L 2, table pfet_01v8_lvt
xt2 s2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5  ; 3 uA, gm/ID 10 at L 2, table pfet_01v8_lvt
xrd s1 s2 vss sky130_fd_pr__res_high_po_0p69 l=423 mult=1 m=1  ; 200 kOhm
xp1 d1 inn s1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1 mult=1  ; gm/ID 15 at L 1, table pfet_01v8_lvt
xp2 n1 inp s2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1 mult=1  ; gm/ID 15 at L 1, table pfet_01v8_lvt
xm1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3  ; gm/ID 15 at L 2, table nfet_01v8
xm2 n1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3  ; gm/ID 15 at L 2, table nfet_01v8

* OUTPUT STAGE
xo1 out n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=18 mult=18  ; 6 x xm2, same density, so no systematic offset
xo2 out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=30 mult=30  ; 19 uA, gm/ID 10 at L 2, table pfet_01v8_lvt

* COMPENSATION
xrz out cz vss sky130_fd_pr__res_high_po_0p69 l=9.5 mult=1 m=1  ; 5 kOhm, about 1.5/gm of xo1
xcc cz n1 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mult=1 m=1  ; 9.8 pF, crossover near 400 kHz with the 37 pF gate line

* SUPPLY RAMP
* The gate line rides the supply, so on a ramp xcc draws a current from n1 that the
* input would otherwise have to supply with a 0.2 V error. xcd injects a like current
* into the mirror, which takes it out of n1. Half of xcc keeps the phase margin above 60 deg.
xcd vdd d1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1 m=1  ; 5 pF
.ends opamp
