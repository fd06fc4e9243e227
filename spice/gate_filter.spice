* Gate-line filter: a replica-biased pseudo-resistor from a bias line to the tap units' copy of it
.subckt gate_filter vdd vss vbp line taps hold start_b

* FEED
* A long unit-like device on vbp gives about 150 nA, which the mirrors divide by 30.
xfeed feed vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 m=1 mult=1  ; a fifth of a unit's W/L
xsink feed feed vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30 mult=30
xdivide mirror feed vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  ; 5 nA, weak inversion
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xsource gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1

* PRIME
* The feed alone would take hundreds of microseconds to charge gate, so gate is pulled up
* while the bias starts and then settles onto the replica before the bypass opens.
xprime gate start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 m=1 mult=1  ; under 1 uA into line

* REPLICA
* gate sits a weak-inversion Vgs above line, so the chain conducts the feed current times
* its size ratio over kT/q. Its conductance then moves by less than 2 over the corners,
* where a plain off device spans several decades between -40 and 85 C.
xreplica gate gate line line sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=28 mult=28  ; L 1 keeps gate quick, the size ratio allows for its higher threshold

* PSEUDO-RESISTOR
* The chain, the replica and the bypass sit in one isolated p-well (deep n-well) tied to
* line, so no junction on taps is biased and leakage at 85 C cannot pull taps away from
* line. Each inner node's junction still conducts to line at 85 C, so the chain is short.
xchain1 taps gate chain1 line sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.075 as=0.075 pd=1.2 ps=1.2 m=1 mult=1
xchain2 chain1 gate chain2 line sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.075 as=0.075 pd=1.2 ps=1.2 m=1 mult=1
xchain3 chain2 gate chain3 line sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.075 as=0.075 pd=1.2 ps=1.2 m=1 mult=1
xchain4 chain3 gate chain4 line sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.075 as=0.075 pd=1.2 ps=1.2 m=1 mult=1
xchain5 chain4 gate chain5 line sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.075 as=0.075 pd=1.2 ps=1.2 m=1 mult=1
xchain6 chain5 gate line line sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.075 as=0.075 pd=1.2 ps=1.2 m=1 mult=1

* BYPASS
* hold falls slowly, so the channel charge leaves mostly into the driven line. Early in the
* supply ramp line sits near vdd, where the nmos has no drive, so a pmos in a well on line
* carries the bypass until the bias runs.
xbypass taps hold line line sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  ; 600 Ohm, 20 ns into the 36 pF gate line
xbypassp taps start_b line line sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 m=1 mult=1
.ends gate_filter
