* Reducer schematic: two devices on one channel (the second drawn the other way round), one of
* another length on it, two NMOS of unequal finger widths on another, and a lone inverter NMOS
.subckt pair a b c g h vdd vss
xin1 a g b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2 as=4 pd=8 ps=16
xin2 b g a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1 as=2 pd=4 ps=8
xlong a g b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1 as=2 pd=4 ps=8
xsink_wide c h vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1 as=2 pd=4 ps=8
xsink_narrow vss h c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1 as=1 pd=4 ps=4
xinv a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1 as=1 pd=4 ps=4
.ends pair
