* Switch rails: vlow and vcasc from lvt replicas of the tap switch and cascode
.subckt switch_bias vdd vss vbp vcas vlow vcasc hold start_b

* UNIT COPIES
xsfeed sfeed vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7  ; array unit, with xsgate 6 units for target and 2 for the cascode replica
xcfeed target vcas sfeed vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7  ; array unit cascode
xsref sref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  ; four array units, nmos reference, so nbias comes up quickly on the ramp
xcref nbias vcas sref vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  ; array unit cascode
xstail stail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 mult=24  ; array unit, 24 units for the regulator pair
xctail pair vcas stail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24 mult=24  ; array unit cascode
xsup sup vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=96 mult=96  ; array unit, 96 units balance the pair with no charge in vlow
xcup vlow vcas sup vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=96 mult=96  ; array unit cascode

* LEVELS
* level stands for the tail node. It hangs below vdd, because the unit stack above the tail
* needs the same room at every corner and vdd is lowest at ss_cold. target stands for the
* cascode source and sits above vss, because it must clear the output. Both are unit
* currents through res_high_po, so each drop holds over process and temperature.
* The level branch runs at 16 times the unit scale, because replica charges the 20 pF of
* quiet through the bypass while the bias starts. At one unit it had about 450 kOhm and
* needed some 20 us, and the bypass opened on a quiet line 0.2 V low.
xrlevel vdd level vss sky130_fd_pr__res_high_po_0p69 l=35.5 mult=1 m=1  ; 17.3 kOhm, 0.59 V at 64 unit currents
xnlevel level nlevel vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=48 mult=48  ; 48 units plus the 16 of the switch replica
xrtarget target vss vss sky130_fd_pr__res_high_po_0p69 l=597 mult=1 m=1  ; 282 kOhm, 0.87 V at 6 unit currents, output 0.62 V plus 0.25 V for the cascode

* REPLICAS
* Tap units at the unit current. The wells sit on level as the tap's well sits on its tail.
xswitch replica replica level level sky130_fd_pr__pfet_01v8_lvt w=0.46 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 m=16 mult=16  ; 16 tap switch units, gm/ID 10 at L 0.5, table pfet_01v8_lvt
xcascode cascref cascref target level sky130_fd_pr__pfet_01v8_lvt w=0.85 l=1 nf=1 ad=0.25 as=0.25 pd=2.28 ps=2.28 m=1 mult=1  ; tap cascode unit, gm/ID 10 at L 1, table pfet_01v8_lvt

* LEVEL SINKS
* The level sinks have their own diode at 16 units, so nlevel settles in nanoseconds. Their
* flicker noise reaches vlow only through the reference filter, so they are short.
xslevel slevel vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  ; array units
xclevel nlevel vcas slevel vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16  ; array unit cascodes
xnleveldiode nlevel nlevel vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16  ; gm/ID 21 at L 1, table nfet_01v8
xnswitch replica nlevel vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16

* NMOS SINKS
xnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=9 l=6 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=4 mult=4  ; weak inversion, low Vdsat so vcasc can sit near ground, the same W and L as the other nbias sinks so the ratios hold
xncascode cascref nbias vss vss sky130_fd_pr__nfet_01v8 w=9 l=6 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2

* VCASC FOLLOWER
* At the start of every merge pulse each tap's off cascode gate falls from vdd to vcasc,
* about 1.3 pC in all (a 0.2 V kick at tt), and the 282 kOhm replica node cannot absorb
* it, so an nmos follower drives vcasc and its sink takes the charge back out well before
* the sample instant. The follower's gate sits one diode above cascref. The diode's unit is one of the eight that used to feed target, and it reaches
* the same two sinks through cascref, so the current in xrtarget is unchanged and the
* cascode replica carries the second unit.
xsgate sgate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  ; array unit, feeds the level shift and then cascref
xcgate cgate vcas sgate vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1  ; array unit cascode
xshift cgate cgate cascref vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1  ; gm/ID 20 at L 1, table nfet_01v8, replica of one follower finger
xfollow vdd cgate vcasc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=170 mult=170  ; 170 copies of xshift for 200 units, the extra density offsets the lower threshold at its high drain voltage
xsfollow sfollow vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  ; array unit, reference of the follower sink
xcfollow nfollow vcas sfollow vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1  ; array unit cascode
xndiode nfollow nfollow vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 mult=1  ; gm/ID 21 at L 1, table nfet_01v8, its own line keeps the sink's gate off nbias
xnfollow vcasc nfollow vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=200 mult=200  ; 200 units, about 100 uA, some six times the gates' mean charge current, low Vdsat at 0.1 V

* VLOW REGULATOR
* Every tap drops one switch gate into vlow on every clock, about 0.5 pC in all, and vlow
* must be back at its level well before the sample instant, because the tails follow it and
* their charge goes to the outputs. The shunt's standing current comes from the pull-up and
* sets the regulator's transconductance, about 0.4 mS for a settling time near 10 ns.
* The pair reads vlow through xrsense, which the rails bench opens to break the loop.
xrsense vlow sense vss sky130_fd_pr__res_high_po_0p69 l=2 mult=1 m=1  ; about 1.5 kOhm, a pole far above the 25 MHz crossover
xpin minus sense pair pair sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1 mult=1  ; gm/ID 14 at L 0.5, table pfet_01v8_lvt, small gate so the pair kicks little into quiet
xpref plus quiet pair pair sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1 mult=1  ; gm/ID 14 at L 0.5, table pfet_01v8_lvt
xnminus minus minus vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 mult=1  ; gm/ID 20 at L 0.5, table nfet_01v8
xnplus plus plus vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 mult=1  ; gm/ID 20 at L 0.5, short for a mirror pole above 70 MHz
xshunt vlow plus vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8  ; 8 x the plus diode, about 50 uA standing, 100 uA at full steer

* START-UP
* start is high until the bias runs and holds both rails at vss, so every switch and cascode
* conducts while vbp comes up. It also holds replica and cascref, whose capacitors would
* otherwise ride up with the supply, and the rails then rise with them.
xstartp start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1  ; weak pull-up, 0.5 uA at tt
xstartn start nlevel vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4  ; 4 units beat the pull-up at every corner, on nlevel because it rises first
xpulllow vlow start vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 mult=1  ; overpowers the pull-up while vbp is held low
xpullcasc cascref start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  ; turns the follower down
xpullvcasc vcasc start vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 mult=1  ; overpowers the follower at the diode voltage of cgate
xpullreplica replica start vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1  ; the level branch gives up to about 70 uA until start falls

* REFERENCE FILTER
* The tails follow vlow, and they couple into the filtered gate lines of the array, which
* are floating in the audio band. The regulator therefore follows a copy of replica through
* the gate-line filter, whose corner sits below 2 Hz on the 20 pF of quiet, so the flicker
* noise of the nbias sinks and the replicas stays out of the band. The bias's hold shorts
* the filter until the loop has settled, as on the gate lines.
xfilterreplica vdd vss vbp replica quiet hold start_b gate_filter
xcapquiet vdd quiet vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 mult=24  ; about 20 pF, inverted, sets the corner and takes the pair's kick

* DECOUPLING
* cgate is the high-impedance gate of the follower, and its capacitor keeps the gate-source
* charge of each clock from moving it.
xcaplow vdd vlow vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4  ; about 3.4 pF, inverted, 0.15 V step per clock, sets the 25 MHz crossover
xcapgate vss cgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2  ; about 1.7 pF, four times the follower's gate
xcapcasc vdd vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6  ; about 5 pF, holds the falling gates' kick near 0.2 V
.ends switch_bias
