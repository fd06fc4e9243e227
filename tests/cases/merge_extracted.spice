* pair, extracted
.subckt pair vdd vbp vcas tail
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.45 pd=2.6 as=375.79 ps=2.92326k w=2 l=1
X1 vdd vbp s0 vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.4 ps=2.5 w=1 l=8
X2 s0 vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.5 as=0.3 ps=2.6 w=1 l=8
X3 vdd vbp s0 vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=2.9 as=0.7 ps=2.8 w=1 l=8
X4 s0 vcas tail vdd sky130_fd_pr__pfet_01v8 ad=0.45 pd=2.6 as=0.58 ps=4.58 w=2 l=1
X5 s0 vcas tail vdd sky130_fd_pr__pfet_01v8 ad=0.45 pd=2.6 as=0.58 ps=4.58 w=2 l=1
X6 tail vcas s0 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.45 ps=2.6 w=2 l=1
C0 tail vdd 12.5f
C1 vbp vdd 3.1f
.ends pair
