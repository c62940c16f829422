* three fingers of one device (one drawn the other way round), a device of another length
* on the same nets, a lone device and a capacitor
.subckt pair a b g vdd vss
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=8 w=4 l=0.15
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=3 pd=12 as=5 ps=20 w=4 l=0.15
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=8 w=4 l=0.15
X3 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=8 w=4 l=0.18
X4 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
Cw0 a b 1.5e-15
.ends pair
