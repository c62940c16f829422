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

* T/H clock, 60 uA pair into an NMOS mirror, an inverter, then a NOR with a late copy
* Taken from lclk and lclkb rather than from clkp, so that its rising edge always follows the
* latch clocks' crossing (the T/H must close after the master has started to regenerate).
xth_tail th_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xth_in_p th_out lclkb th_tail th_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xth_in_n th_mirror lclk th_tail th_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xth_diode th_mirror th_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xth_sink th_out th_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xth_inv1_n th_b th_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xth_inv1_p th_b th_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Late copy of th_b for the tracking edge. A master given a level within a millivolt of its trip
* is still resolving well after the latch edge, and once the T/H tracks, the next level reaches
* it through the buffer and the preamp and moves its trip. th_late follows th_b, but its falling
* edge waits for th_late_a, charged by a 25 uA source from bias_p (8/16 of the 50 uA diode) into
* its own node and a 2 x 2 um MIM capacitor: the switch gate rises 0.9 (ff_cold) to 1.5 ns
* (ss_cold) after the latch edge and stays high for 1.6 to 2.0 ns, in which the front end still
* settles from full scale (memory and settling rows). A current from the bench's bias and a MIM
* capacitor hold the delay over the corners better than a long-channel inverter would.
xth_late_src th_late_src bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xth_late1_p th_late_a th_b th_late_src vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xth_late1_n th_late_a th_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xth_late_cap th_late_a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xth_late2_n th_late th_late_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xth_late2_p th_late th_late_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clk_th = NOR(th_b, th_late): it falls (the sampling instant) on th_b alone, through one
* parallel NMOS, and rises only once th_late has fallen too.
* The series PMOS are 6 um each so that the tracking edge stays sharp, and the 1/2 um first
* inverter drives the NOR and the late copy.
xth_nor_n1 clk_th th_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xth_nor_n2 clk_th th_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xth_nor_p1 th_nor_mid th_late vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xth_nor_p2 clk_th th_b th_nor_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
