* Tap: retiming latch, merging driver, lvt switch pair and cascode pair
.subckt tap d clk clkb hold vlow vcasc tail outp outn vdd vss units=1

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

* LATCH OUTPUT DELAY
* The latch opens on clkb and its output used to reach the selects about 0.25 ns before
* hold fell, so a tap whose bit changed raised one select early and pulled the other low
* for a moment, and its merge began about 0.3 ns ahead of the held taps'. Starved
* inverters into capacitors hold q and qb back until the selects have risen on hold.
* Plain long-channel inverters threw their outputs 0.7 V past the rails through their
* gate-drain capacitance, and one delayed edge squared up for the other side made the two
* selects differ, so both sides have their own equal delay.
xndelayq qd qb nstarveq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, small gate-drain coupling
xnstarveq nstarveq vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; long channel at full gate drive sets the fall
xpdelayq qd qb pstarveq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; twice the nmos
xpstarveq pstarveq vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; twice xnstarveq, at W 1.26 the rise led the fall by 1.5 to 1 at ff_hot
xcapq vss qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 9 fF, 35 fF took up to 2.8 ns at ss_cold, too near the end of the pulse
xndelayqb qbd q nstarveqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; as xndelayq
xnstarveqb nstarveqb vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; as xnstarveq
xpdelayqb qbd q pstarveqb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; as xpdelayq
xpstarveqb pstarveqb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; as xpstarveq
xcapqb vss qbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xcapq

* SELECT
* selp is high when q is high or hold is low, and seln likewise with qb. Each switch gate has
* a single pull-down driven by its select, so a tap whose bit changes turns over the same
* driver gates as one whose bit holds. With q and the pulse on separate pull-downs, a bit
* change turned a pair of drivers over, and their channel charge left the toggling run 1 mV
* higher on vlow. qd and qbd move only after hold has fallen, so neither select glitches.
xnselp1 selp qbd selpstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; twice minimum for two in series
xnselp2 selpstack hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; twice minimum for two in series
xpselp1 selp qbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; as the nmos, two in parallel
xpselp2 selp hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; as the nmos, two in parallel
xnseln1 seln qd selnstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; twice minimum for two in series
xnseln2 selnstack hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; twice minimum for two in series
xpseln1 seln qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; as the nmos, two in parallel
xpseln2 seln hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84  ; as the nmos, two in parallel

* DRIVERS
* A switch gate falls to vlow while its select is high. It rises only when the select is low
* and the other gate is already low, so the gates cross low and the tail never floats.
xndrivep gatep selp vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 0.3 ns fall into a 23-unit switch gate
xpdrivep gatep selp lockp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, the slow rise is wanted
xplockp lockp gaten vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, in series with the pull-up
xndriven gaten seln vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 0.3 ns fall into a 23-unit switch gate
xpdriven gaten seln lockn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, the slow rise is wanted
xplockn lockn gatep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, in series with the pull-up

* SWITCHES AND CASCODES
* One device per tap unit, with mult for the mismatch of the whole group. The well of all
* four is tied to tail to keep the lvt thresholds low enough for the stack at ss_cold.
xswitchp midp gatep tail tail sky130_fd_pr__pfet_01v8_lvt w=0.46 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 m={units} mult={units}  ; gm/ID 10 at L 0.5, table pfet_01v8_lvt, short for a small gate charge
xswitchn midn gaten tail tail sky130_fd_pr__pfet_01v8_lvt w=0.46 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 m={units} mult={units}  ; gm/ID 10 at L 0.5, table pfet_01v8_lvt, short for a small gate charge
xcascodep outp cgatep midp tail sky130_fd_pr__pfet_01v8_lvt w=0.85 l=1 nf=1 ad=0.25 as=0.25 pd=2.28 ps=2.28 m={units} mult={units}  ; gm/ID 10 at L 1, table pfet_01v8_lvt, low Vdsat for the 0.62 V output
xcascoden outn cgaten midn tail sky130_fd_pr__pfet_01v8_lvt w=0.85 l=1 nf=1 ad=0.25 as=0.25 pd=2.28 ps=2.28 m={units} mult={units}  ; gm/ID 10 at L 1, table pfet_01v8_lvt, low Vdsat for the 0.62 V output

* CASCODE GATES
* A cascode gate sits on vcasc while its select is high and on vdd otherwise, above the
* output, the mid node and the tail, so the off cascode conducts in neither direction.
* Its gate charge comes from vdd and not from the tail, which would take it from the
* unit current. One device per unit keeps the gate's time constant the same in every tap.
xpassp cgatep selp vcasc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}  ; minimum per unit
xtiep cgatep selp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}  ; minimum per unit
xpassn cgaten seln vcasc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}  ; as xpassp
xtien cgaten seln vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}  ; as xtiep

* MID EQUALIZER
* A short pulse leaves the two mid nodes apart when it ends, and by how much depends on
* which side was on before, so the charge that the on side still takes after the pulse
* followed the data (32 uV on the toggle bench at ff_hot). The equalizer shorts them for
* the pulse. One device per unit keeps its time constant the same in every tap.
xequal midp hold midn tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}  ; minimum per unit

* MID CLAMPS
* An off cascode is off at its gate, so the mid node of the side that is off would hold
* whatever the merge pulse left in it. Each clamp holds that node at a floor about a
* threshold above vss while its select is low, so every pulse starts from the same level.
xclampp vss selp midp tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, about 60 fC a clock
xclampn vss seln midn tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum
.ends tap
