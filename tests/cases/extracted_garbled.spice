.subckt pair a b g vdd vss
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=8 w=four l=0.15
.ends pair
