* Bias of the unit array: V-to-I loop, trim chain, cascode and switch rails, gate-line filters
.subckt bias vdd vss vref trim0 trim1 trim2 trim3 ref vbp vbp_taps vcas vcas_taps vlow vcasc

* TRIM COMPLEMENTS
xinv0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xinv0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
xinv1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xinv1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
xinv2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xinv2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
xinv3p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xinv3n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1

* TRIM CHAIN
* Code c senses the node 24 kOhm / (1 + (c - 7)/70) above vss. The part below tap7 is ten
* resistors with 39.8 um of body in all, where a triple in parallel counts a third, so it
* has exactly the heads and body of ten load units and full scale at code 7 is a count ratio.
* Steps below the 526 Ohm of heads of one resistor are made of three in parallel.
xrbottom1 vss bottom1 vss sky130_fd_pr__res_high_po_0p69 l=5.175 mult=1 m=1
xrbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po_0p69 l=5.175 mult=1 m=1
xrbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po_0p69 l=5.175 mult=1 m=1
xrbottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po_0p69 l=5.175 mult=1 m=1
xrbottom5 bottom4 bottom5 vss sky130_fd_pr__res_high_po_0p69 l=5.175 mult=1 m=1
xrbottom6 bottom5 bottom6 vss sky130_fd_pr__res_high_po_0p69 l=5.175 mult=1 m=1
xrbottom7 bottom6 bottom7 vss sky130_fd_pr__res_high_po_0p69 l=5.175 mult=1 m=1
xrbottom8a bottom7 tap15 vss sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xrbottom8b bottom7 tap15 vss sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xrbottom8c bottom7 tap15 vss sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xrseg15a tap15 tap14 vss sky130_fd_pr__res_high_po_0p69 l=0.67 mult=1 m=1
xrseg15b tap15 tap14 vss sky130_fd_pr__res_high_po_0p69 l=0.67 mult=1 m=1
xrseg15c tap15 tap14 vss sky130_fd_pr__res_high_po_0p69 l=0.67 mult=1 m=1
xrseg14a tap14 tap13 vss sky130_fd_pr__res_high_po_0p69 l=0.71 mult=1 m=1
xrseg14b tap14 tap13 vss sky130_fd_pr__res_high_po_0p69 l=0.71 mult=1 m=1
xrseg14c tap14 tap13 vss sky130_fd_pr__res_high_po_0p69 l=0.71 mult=1 m=1
xrseg13a tap13 tap12 vss sky130_fd_pr__res_high_po_0p69 l=0.76 mult=1 m=1
xrseg13b tap13 tap12 vss sky130_fd_pr__res_high_po_0p69 l=0.76 mult=1 m=1
xrseg13c tap13 tap12 vss sky130_fd_pr__res_high_po_0p69 l=0.76 mult=1 m=1
xrseg12a tap12 tap11 vss sky130_fd_pr__res_high_po_0p69 l=0.81 mult=1 m=1
xrseg12b tap12 tap11 vss sky130_fd_pr__res_high_po_0p69 l=0.81 mult=1 m=1
xrseg12c tap12 tap11 vss sky130_fd_pr__res_high_po_0p69 l=0.81 mult=1 m=1
xrseg11a tap11 tap10 vss sky130_fd_pr__res_high_po_0p69 l=0.865 mult=1 m=1
xrseg11b tap11 tap10 vss sky130_fd_pr__res_high_po_0p69 l=0.865 mult=1 m=1
xrseg11c tap11 tap10 vss sky130_fd_pr__res_high_po_0p69 l=0.865 mult=1 m=1
xrseg10a tap10 tap9 vss sky130_fd_pr__res_high_po_0p69 l=0.92 mult=1 m=1
xrseg10b tap10 tap9 vss sky130_fd_pr__res_high_po_0p69 l=0.92 mult=1 m=1
xrseg10c tap10 tap9 vss sky130_fd_pr__res_high_po_0p69 l=0.92 mult=1 m=1
xrseg9a tap9 tap8 vss sky130_fd_pr__res_high_po_0p69 l=0.975 mult=1 m=1
xrseg9b tap9 tap8 vss sky130_fd_pr__res_high_po_0p69 l=0.975 mult=1 m=1
xrseg9c tap9 tap8 vss sky130_fd_pr__res_high_po_0p69 l=0.975 mult=1 m=1
xrseg8a tap8 tap7 vss sky130_fd_pr__res_high_po_0p69 l=1.035 mult=1 m=1
xrseg8b tap8 tap7 vss sky130_fd_pr__res_high_po_0p69 l=1.035 mult=1 m=1
xrseg8c tap8 tap7 vss sky130_fd_pr__res_high_po_0p69 l=1.035 mult=1 m=1
xrseg7a tap7 tap6 vss sky130_fd_pr__res_high_po_0p69 l=1.1 mult=1 m=1
xrseg7b tap7 tap6 vss sky130_fd_pr__res_high_po_0p69 l=1.1 mult=1 m=1
xrseg7c tap7 tap6 vss sky130_fd_pr__res_high_po_0p69 l=1.1 mult=1 m=1
xrseg6a tap6 tap5 vss sky130_fd_pr__res_high_po_0p69 l=1.165 mult=1 m=1
xrseg6b tap6 tap5 vss sky130_fd_pr__res_high_po_0p69 l=1.165 mult=1 m=1
xrseg6c tap6 tap5 vss sky130_fd_pr__res_high_po_0p69 l=1.165 mult=1 m=1
xrseg5a tap5 tap4 vss sky130_fd_pr__res_high_po_0p69 l=1.235 mult=1 m=1
xrseg5b tap5 tap4 vss sky130_fd_pr__res_high_po_0p69 l=1.235 mult=1 m=1
xrseg5c tap5 tap4 vss sky130_fd_pr__res_high_po_0p69 l=1.235 mult=1 m=1
xrseg4a tap4 tap3 vss sky130_fd_pr__res_high_po_0p69 l=1.305 mult=1 m=1
xrseg4b tap4 tap3 vss sky130_fd_pr__res_high_po_0p69 l=1.305 mult=1 m=1
xrseg4c tap4 tap3 vss sky130_fd_pr__res_high_po_0p69 l=1.305 mult=1 m=1
xrseg3a tap3 tap2 vss sky130_fd_pr__res_high_po_0p69 l=1.38 mult=1 m=1
xrseg3b tap3 tap2 vss sky130_fd_pr__res_high_po_0p69 l=1.38 mult=1 m=1
xrseg3c tap3 tap2 vss sky130_fd_pr__res_high_po_0p69 l=1.38 mult=1 m=1
xrseg2a tap2 tap1 vss sky130_fd_pr__res_high_po_0p69 l=1.455 mult=1 m=1
xrseg2b tap2 tap1 vss sky130_fd_pr__res_high_po_0p69 l=1.455 mult=1 m=1
xrseg2c tap2 tap1 vss sky130_fd_pr__res_high_po_0p69 l=1.455 mult=1 m=1
xrseg1a tap1 ref vss sky130_fd_pr__res_high_po_0p69 l=1.54 mult=1 m=1
xrseg1b tap1 ref vss sky130_fd_pr__res_high_po_0p69 l=1.54 mult=1 m=1
xrseg1c tap1 ref vss sky130_fd_pr__res_high_po_0p69 l=1.54 mult=1 m=1

* SENSE MUX
* The tree carries no current, so its on-resistance does not enter full scale.
xmux00a level0_0 trim0 tap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux00b level0_0 trim0_b ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux01a level0_1 trim0 tap3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux01b level0_1 trim0_b tap2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux02a level0_2 trim0 tap5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux02b level0_2 trim0_b tap4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux03a level0_3 trim0 tap7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux03b level0_3 trim0_b tap6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux04a level0_4 trim0 tap9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux04b level0_4 trim0_b tap8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux05a level0_5 trim0 tap11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux05b level0_5 trim0_b tap10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux06a level0_6 trim0 tap13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux06b level0_6 trim0_b tap12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux07a level0_7 trim0 tap15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux07b level0_7 trim0_b tap14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux10a level1_0 trim1 level0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux10b level1_0 trim1_b level0_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux11a level1_1 trim1 level0_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux11b level1_1 trim1_b level0_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux12a level1_2 trim1 level0_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux12b level1_2 trim1_b level0_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux13a level1_3 trim1 level0_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux13b level1_3 trim1_b level0_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux20a level2_0 trim2 level1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux20b level2_0 trim2_b level1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux21a level2_1 trim2 level1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux21b level2_1 trim2_b level1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux3a sense trim3 level2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmux3b sense trim3_b level2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1

* V-TO-I LOOP
xamp vdd vss sense vref vbp kick kick_b opamp  ; sense on inp, because the reference stack inverts; kick holds its first stage balanced

* CASCODE BIAS
* vcas is vbp shifted down by ten unit currents through 42 kOhm. A unit source device then
* sits 0.33 to 0.42 V from its source over the corners, which follows its Vdsat better than
* a fixed drop. shift stands for vbp, because a diode of ten units at the unit density has
* the same source-gate voltage.
xreps repmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10  ; ten unit copies, 5.1 uA
xrepc repout vcas repmid vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
xrepn repout repout vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=10 mult=10  ; gm/ID 22 at L 1, table nfet_01v8
xshiftp shift shift vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10  ; ten units at the unit density
xshiftr shift vcas vss sky130_fd_pr__res_high_po_0p69 l=88 mult=1 m=1  ; 42 kOhm, 0.21 V
xshiftn vcas repout vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=10 mult=10  ; weak inversion, saturated at 0.14 V of vcas at ss_cold

* GATE-LINE START-UP
* kick stays high until the replica carries about half its current (1 uA of xkickn against
* the 0.5 uA of xkickp). The pull-downs are long, so they hold the lines against the ramp
* but cannot overpower the op-amp once it runs.
xkickp kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1  ; weak pull-up, 0.5 uA at tt
xkickn kick repout vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=2 mult=2  ; a fifth of the replica
xpullvbp vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
xpullvcas vcas kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1

* GATE-LINE FILTERS
* The tap units take vbp and vcas through their own filters, so the loop's noise reaches
* them only below 0.3 to 0.5 Hz. The switch rails take the filtered lines too, because
* the tails carry their noise to the output. hold keeps both filters shorted until the
* bias has settled. timer rides vdd on its capacitor while kick is high and then falls at
* 40 to 90 mV/us. hold stays at vdd until timer crosses the nmos-heavy inverter and then falls
* in 1.3 to 2.7 us, so every bypass opens at once, 9 to 24 us after the supply reaches 1.71 V.
* A slow ramp on hold itself shut the quiet bypass, whose line sits highest, within 3 us of
* the switch rails' release. The inverter's threshold follows the nmos threshold, which
* offsets part of the slow timer current at ss and -40 C.
xholdinvp kick_b kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
xholdinvn kick_b kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
xholdup timer kick_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xholddown timer repout vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  ; 1/55 of the replica, 90 nA at tt
xholdcap vdd timer sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 mult=1 m=1  ; 1.2 pF
xtimerp timer_b timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
xtimern timer_b timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  ; stronger than xtimerp, so the threshold sits near the nmos threshold
xholdp hold timer_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
xholdn hold timer_b starve vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
xstarve starve repout vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  ; 90 nA, hold falls in about 1.7 us at tt
xholdslope vdd hold sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 m=1  ; 0.1 pF
xfiltervbp vdd vss vbp vbp vbp_taps hold kick_b gate_filter
xfiltervcas vdd vss vbp vcas vcas_taps hold kick_b gate_filter
xcapvcas vdd vcas_taps vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6  ; about 5 pF, the cascode gates give only 1.5 pF

* SWITCH RAILS
xswitch vdd vss vbp_taps vcas_taps vlow vcasc hold kick_b switch_bias
.ends bias
