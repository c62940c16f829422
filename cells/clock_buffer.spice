* Clock buffer: low-CM CML latch clocks and the CMOS clocks for the T/H driver and back end

.subckt clock_buffer clkp clkn nbias lclk lclkb clk_th clk_digital vdd vss

* PMOS bias, two units
xbias_unit1 bias_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_unit2 bias_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_diode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Latch clock driver, 18 units (0.8 mA at tt)
* The 1.1 kohm loads put lclk between 0 and 0.89 V at tt (0.75 V ff_cold, 1.03 V ss_hot). The high
* level must stay within about 0.5 V of the latch tail nodes (1.28 to 1.45 V) so that the idle
* clock device of each latch stays nearly off, and the low level turns the other one fully on.
xcml_tail cml_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=0.3 nf=16 ad=41.76 as=46.98 pd=292.6 ps=329.2
xcml_in_p lclk clkn cml_tail cml_tail sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcml_in_n lclkb clkp cml_tail cml_tail sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcml_load_p lclk vss vss sky130_fd_pr__res_high_po w=2 l=5.6
xcml_load_n lclkb vss vss sky130_fd_pr__res_high_po w=2 l=5.6
* wire estimate, seven slices and the run from the buffer
clclk_wire lclk vss 50f
clclkb_wire lclkb vss 50f

* T/H clock, 60 uA pair into an NMOS mirror, then two inverters
* Taken from lclk and lclkb rather than from clkp, so that its rising edge always follows the
* latch clocks' crossing (the T/H must close after the master has started to regenerate).
xth_tail th_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xth_in_p th_out lclkb th_tail th_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xth_in_n th_mirror lclk th_tail th_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xth_diode th_mirror th_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xth_sink th_out th_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xth_inv1_n th_b th_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xth_inv1_p th_b th_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xth_inv2_n clk_th th_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xth_inv2_p clk_th th_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire estimate
cth_wire clk_th vss 30f

* Back-end clock, a CMOS copy of clkp
xdig_inv1_n dig_b clkp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdig_inv1_p dig_b clkp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdig_inv2_n clk_digital dig_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdig_inv2_p clk_digital dig_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wire estimate
cdig_wire clk_digital vss 60f

.ends clock_buffer
