* coupling test: a capacitor whose value is not a number
.subckt slice vip vin
X0 pre_p vip source_a source_a sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.18
Cw0 nbias vip 11.2q-15
.ends slice
