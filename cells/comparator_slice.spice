* Comparator slice: trimmed reference, double-pair preamp, CML master-slave latch, CMOS output

.subckt comparator_slice vip vin tap_lo tap_hi refn trim0 trim1 trim2 lclk lclkb nbias therm vdd vss

* Fine sub-ladder
* Each resistor carries about 380 ohm of head and end resistance at w = 1 whatever its length,
* so the 0.2375 and 0.075 span fractions are set on 380 + 325 l ohm (tt), not on length alone.
* The width is 1 um rather than 0.35 um to keep the tap resistance, and the tree time constant, low.
xrend_lo tap_lo fine0 vss sky130_fd_pr__res_high_po w=1 l=4.11
xrstep1 fine0 fine1 vss sky130_fd_pr__res_high_po w=1 l=0.5
xrstep2 fine1 fine2 vss sky130_fd_pr__res_high_po w=1 l=0.5
xrstep3 fine2 fine3 vss sky130_fd_pr__res_high_po w=1 l=0.5
xrstep4 fine3 fine4 vss sky130_fd_pr__res_high_po w=1 l=0.5
xrstep5 fine4 fine5 vss sky130_fd_pr__res_high_po w=1 l=0.5
xrstep6 fine5 fine6 vss sky130_fd_pr__res_high_po w=1 l=0.5
xrstep7 fine6 fine7 vss sky130_fd_pr__res_high_po w=1 l=0.5
xrend_hi fine7 tap_hi vss sky130_fd_pr__res_high_po w=1 l=4.11

* Trim bit complements
xtrim0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tap tree, trim0 at the leaves
* The taps sit at 0.25 to 0.6 V, where the PMOS halves barely conduct, so the NMOS halves are
* sized for the tree time constant and the PMOS halves are kept small.
xleaf0_n fine0 trim0_b quad0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleaf0_p fine0 trim0 quad0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleaf1_n fine1 trim0 quad0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleaf1_p fine1 trim0_b quad0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleaf2_n fine2 trim0_b quad1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleaf2_p fine2 trim0 quad1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleaf3_n fine3 trim0 quad1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleaf3_p fine3 trim0_b quad1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleaf4_n fine4 trim0_b quad2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleaf4_p fine4 trim0 quad2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleaf5_n fine5 trim0 quad2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleaf5_p fine5 trim0_b quad2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleaf6_n fine6 trim0_b quad3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleaf6_p fine6 trim0 quad3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleaf7_n fine7 trim0 quad3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleaf7_p fine7 trim0_b quad3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmid0_n quad0 trim1_b half0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid0_p quad0 trim1 half0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid1_n quad1 trim1 half0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid1_p quad1 trim1_b half0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid2_n quad2 trim1_b half1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid2_p quad2 trim1 half1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid3_n quad3 trim1 half1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid3_p quad3 trim1_b half1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xroot0_n half0 trim2_b refp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xroot0_p half0 trim2 refp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xroot1_n half1 trim2 refp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xroot1_p half1 trim2_b refp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
crefp_wire refp vss 3f

* PMOS bias
* One unit mirror feeds the slice's PMOS diode. Tails use L = 0.45 so they stay in saturation at
* the 0.15 to 0.2 V that the preamp leaves them at ss_cold (L = 0.5 sits on a model bin edge,
* where DC sweeps lose convergence).
xbias_unit bias_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_diode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.45 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Preamp tails, 160 uA each
xtail_a source_a bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.45 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9
xtail_b source_b bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.45 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9

* Preamp pairs, wells tied to their sources
* W L = 4.2 um2 each for the offset budget, at about 2.9 uA/um (gm/Id near 12 at tt).
xpair_a_sig pre_n vip source_a source_a sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xpair_a_ref pre_p refp source_a source_a sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xpair_b_sig pre_p vin source_b source_b sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xpair_b_ref pre_n refn source_b source_b sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* n-well estimate
cwell_a source_a vss 15f
cwell_b source_b vss 15f

* Preamp loads, bleeds and gain boost
* The L = 0.15 pair devices have only about 8 kohm of output resistance each, which alone caps
* the gain near 2. A cross-coupled PMOS pair on a 50 uA tail cancels about 60% of the output
* conductance (loop gain well below 1, so no hysteresis) and brings the gain back to about 5.
* The bleeds take about 60% of the DC current so that the loads stay large at 0.35 V.
xboost_tail boost_source bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.45 nf=2 ad=6.67 as=13.34 pd=46.58 ps=93.16
xboost_p pre_p pre_n boost_source boost_source sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xboost_n pre_n pre_p boost_source boost_source sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xbleed_p pre_p nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.45 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xbleed_n pre_n nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.45 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xload_p pre_p vss vss sky130_fd_pr__res_high_po w=1 l=11.15
xload_n pre_n vss vss sky130_fd_pr__res_high_po w=1 l=11.15
* wire estimate
cpre_p_wire pre_p vss 3f
cpre_n_wire pre_n vss 3f

* Master latch, tracks while lclk is low
xmaster_tail master_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.45 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmaster_clk_track master_track lclk master_tail master_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_clk_hold master_hold lclkb master_tail master_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_in_p master_p pre_n master_track master_track sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_in_n master_n pre_p master_track master_track sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_cross_p master_p master_n master_hold master_hold sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_cross_n master_n master_p master_hold master_hold sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_load_p master_p vss vss sky130_fd_pr__res_high_po w=0.35 l=10.8
xmaster_load_n master_n vss vss sky130_fd_pr__res_high_po w=0.35 l=10.8

* Slave latch, transparent while lclk is high
xslave_tail slave_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.45 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xslave_clk_track slave_track lclkb slave_tail slave_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslave_clk_hold slave_hold lclk slave_tail slave_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslave_in_p slave_p master_n slave_track slave_track sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xslave_in_n slave_n master_p slave_track slave_track sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xslave_cross_p slave_p slave_n slave_hold slave_hold sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xslave_cross_n slave_n slave_p slave_hold slave_hold sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xslave_load_p slave_p vss vss sky130_fd_pr__res_high_po w=0.35 l=14.7
xslave_load_n slave_n vss vss sky130_fd_pr__res_high_po w=0.35 l=14.7

* CML to CMOS
xcmos_tail cmos_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.45 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcmos_in_p cmos_out slave_n cmos_tail cmos_tail sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmos_in_n cmos_mirror slave_p cmos_tail cmos_tail sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmos_diode cmos_mirror cmos_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmos_sink cmos_out cmos_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1_n therm_b cmos_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrive1_p therm_b cmos_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive2_n therm therm_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive2_p therm therm_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator_slice
