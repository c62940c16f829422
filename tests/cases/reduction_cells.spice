* The cells of bench reduction_check, cut down: the reduced slice, the ladder and the clock buffer
* comparator_slice
.subckt comparator_slice vip vin tap_lo tap_hi refn trim0 trim1 trim2 lclk lclkb nbias therm vdd vss
xtail_a1 source_a bias_p vdd vdd sky130_fd_pr__pfet_01v8 ad=4.62 pd=28.66 as=8.68 ps=57.24 w=28 l=0.45 nf=2
C0 source_a vss 1.2e-15
.ends comparator_slice
.subckt ref_ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss
r1 vrefn tap1 100
.ends ref_ladder
.subckt clock_buffer clkp clkn nbias lclk lclkb clk_th clk_digital vdd vss
r1 clkp lclk 100
.ends clock_buffer
