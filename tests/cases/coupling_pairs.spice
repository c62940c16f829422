* coupling test: one pair matched, one not, couplings written in both net orders
.subckt slice vip vin lclk lclkb nbias vdd vss
X0 pre_p vip source_a source_a sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.18
X1 pre_n vin source_b source_b sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.18
X2 master_p pre_n master_track master_track sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X3 master_n pre_p master_track master_track sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X4 slave_p master_n slave_track slave_track sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X5 slave_n master_p slave_track slave_track sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
Cw0 nbias vip 11.2e-15
Cw1 nbias vin 0.37e-15
Cw2 lclk master_n 1.15e-15
Cw3 master_p lclk 0.06e-15
Cw4 master_p vdd 2.0f
Cw5 master_n vdd 2.15f
Cw6 lclkb slave_n 0.30e-15
Cw7 lclkb slave_p 0.15e-15
Cw8 pre_p vss 10e-15
Cw9 pre_p vss 3e-15
Cw10 pre_n vss 12e-15
Cw11 source_a vdd 30e-15
Cw12 source_b vdd 26.9e-15
.ends slice
