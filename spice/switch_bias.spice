* Switch rails: vlow and vcasc from lvt replicas of the tap switch and cascode
.subckt switch_bias vdd vss vbp vcas vlow vcasc

* UNIT COPIES
xsfeed sfeed vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  ; array unit, 6 units for target and 2 for the cascode replica
xcfeed target vcas sfeed vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8  ; array unit cascode
xsref sref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  ; array unit, nmos reference
xcref nbias vcas sref vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1  ; array unit cascode
xstail stail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  ; array unit, 4 units for the regulator pair
xctail pair vcas stail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  ; array unit cascode
xsup sup vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  ; array unit, 8 units of pull-up balance the pair with no dump
xcup vlow vcas sup vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8  ; array unit cascode

* LEVELS
* level stands for the tail node. It hangs below vdd, because the unit stack above the tail
* needs the same room at every corner and vdd is lowest at ss_cold. target stands for the
* cascode source and sits above vss, because it must clear the output. Both are unit
* currents through res_high_po, so each drop holds over process and temperature.
xrlevel vdd level vss sky130_fd_pr__res_high_po_0p69 l=585 mult=1 m=1  ; 276 kOhm, 0.59 V at 4 unit currents
xnlevel level nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3  ; gm/ID 20 at L 2, table nfet_01v8, 3 units plus the switch replica
xrtarget target vss vss sky130_fd_pr__res_high_po_0p69 l=597 mult=1 m=1  ; 282 kOhm, 0.87 V at 6 unit currents, output 0.62 V plus 0.25 V for the cascode

* REPLICAS
* One tap unit each at the unit current. The wells sit on level as the tap's well sits on its tail.
xswitch replica replica level level sky130_fd_pr__pfet_01v8_lvt w=0.46 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 m=1 mult=1  ; tap switch unit, gm/ID 10 at L 0.5, table pfet_01v8_lvt
xcascode vcasc vcasc target level sky130_fd_pr__pfet_01v8_lvt w=0.85 l=1 nf=1 ad=0.25 as=0.25 pd=2.28 ps=2.28 m=2 mult=2  ; tap cascode unit, gm/ID 10 at L 1, table pfet_01v8_lvt

* NMOS SINKS
xnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 mult=1  ; gm/ID 20 at L 2, table nfet_01v8, low Vdsat so vcasc can sit near ground
xnswitch replica nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 mult=1  ; gm/ID 20 at L 2, table nfet_01v8
xncascode vcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2  ; gm/ID 20 at L 2, table nfet_01v8, 2 units to pull the cascode gates down

* VLOW REGULATOR
* The drivers dump switch gate charge into vlow, so vlow is a shunt regulator that follows
* the replica node. The pull-up balances the pair with no dump, and the shunt sinks up to
* 4 uA of dump above that, which covers a toggle on most clocks over the whole array.
xpin minus vlow pair pair sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=1 mult=1  ; gm/ID 16 at L 1, table pfet_01v8_lvt, low Vsg keeps xctail saturated at ff_hot
xpref plus replica pair pair sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=1 mult=1  ; gm/ID 16 at L 1, table pfet_01v8_lvt
xnminus minus minus vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 mult=1  ; gm/ID 20 at L 2, table nfet_01v8
xnplus plus plus vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 mult=1  ; gm/ID 20 at L 2, table nfet_01v8
xshunt vlow plus vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4  ; 4 x the plus diode, sinks up to 8 uA

* START-UP
* start is high until the bias runs and holds both rails at vss, so every switch and cascode
* conducts while vbp comes up. The rails then rise to their replicas. vcasc has no
* decoupling capacitor, because its settling time is the target resistance times its
* capacitance, and the cascode gates of the array are enough against coupled charge.
xstartp start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1  ; weak pull-up, 0.5 uA at tt
xstartn start nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4  ; 4 units beat the pull-up at every corner
xpulllow vlow start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  ; overpowers the 4 uA pull-up
xpullcasc vcasc start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1

* DECOUPLING
xcaplow vdd vlow vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 mult=12  ; about 10 pF, inverted, about 40 mV per clock when the whole array toggles
.ends switch_bias
