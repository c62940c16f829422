* Reducer case: fingers as Magic lists them, with a dummy and a capacitor
.subckt pair a b c g h vdd vss
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=8 w=4 l=0.15
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=3 pd=12 as=5 ps=20 w=4 l=0.15
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=8 w=4 l=0.15
X3 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=8 w=4 l=0.18
X4 c h vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=1 ps=4 w=3 l=0.15
X5 vss h c vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=3 as=0.6 ps=2.5 w=2 l=0.15
X6 vss h c vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=6 as=0.25 ps=1 w=3 l=0.15
X7 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=9 ps=30 w=4 l=0.15
X9 b b b vdd sky130_fd_pr__pfet_01v8 ad=2 pd=8 as=9 ps=30 w=4 l=0.45
Cw0 a b 1.5e-15
.ends pair
