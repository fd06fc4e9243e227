.subckt pair vdd vbp vcas tail
xs0 s0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
xc0 tail vcas s0 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
.ends pair
