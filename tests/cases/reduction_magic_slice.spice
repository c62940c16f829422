* comparator_slice, extracted by Magic (cut down)
.subckt comparator_slice vip vin tap_lo tap_hi refn trim0 trim1 trim2 lclk lclkb nbias therm vdd vss
X0 source_a bias_p vdd vdd sky130_fd_pr__pfet_01v8 ad=2.31 pd=14.33 as=4.34 ps=28.62 w=14 l=0.45
X1 vdd bias_p source_a vdd sky130_fd_pr__pfet_01v8 ad=4.34 pd=28.62 as=2.31 ps=14.33 w=14 l=0.45
C0 source_a vss 1.2e-15
.ends comparator_slice
