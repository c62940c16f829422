* Comparator slice with two diode-connected NMOS clamping the preamp outputs (a study copy of cells/comparator_slice.spice)

.subckt comparator_slice vip vin tap_lo tap_hi refn trim0 trim1 trim2 lclk lclkb nbias therm vdd vss

* Fine sub-ladder, 3.76 kohm from tap_lo to tap_hi (tt)
* All nine resistors are 2.85 um wide, a width that the kit characterises. Each length gives the
* resistance of the earlier w = 2 um resistor with its head at the new width (892 ohm for each
* end, 282 ohm for each step at tt), so the 0.2375 and 0.075 span fractions stay. The wide
* resistors keep the tap resistance, and with it the tree time constant, low.
xrend_lo tap_lo fine0 vss sky130_fd_pr__res_high_po w=2.85 l=6.575
xrstep1 fine0 fine1 vss sky130_fd_pr__res_high_po w=2.85 l=1.215
xrstep2 fine1 fine2 vss sky130_fd_pr__res_high_po w=2.85 l=1.215
xrstep3 fine2 fine3 vss sky130_fd_pr__res_high_po w=2.85 l=1.215
xrstep4 fine3 fine4 vss sky130_fd_pr__res_high_po w=2.85 l=1.215
xrstep5 fine4 fine5 vss sky130_fd_pr__res_high_po w=2.85 l=1.215
xrstep6 fine5 fine6 vss sky130_fd_pr__res_high_po w=2.85 l=1.215
xrstep7 fine6 fine7 vss sky130_fd_pr__res_high_po w=2.85 l=1.215
xrend_hi fine7 tap_hi vss sky130_fd_pr__res_high_po w=2.85 l=6.575

* Trim bit complements, minimum inverters
xtrim0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tap tree, trim0 at the leaves
* The taps sit at 0.25 to 0.6 V, where the PMOS halves barely conduct, so the NMOS halves set the
* time constant. Wider NMOS made it slower (their junctions load every tree node), so W = 4.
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

* PMOS bias, one unit (25 uA) into the diode
* Every tail is a width ratio of this diode at L = 0.45, long enough to hold its current and short
* enough to stay saturated at the 0.13 V that preamp pair A leaves it at ss_cold. L = 0.5 is
* avoided because it sits on a model bin edge where DC sweeps stop converging.
xbias_unit bias_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_diode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.45 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* Preamp tails, about 185 uA each (ratio 8.2), seven units a side, interdigitated
xtail_a1 source_a bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_b1 source_b bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_a2 source_a bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_b2 source_b bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_a3 source_a bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_b3 source_b bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_a4 source_a bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_b4 source_b bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_a5 source_a bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_b5 source_b bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_a6 source_a bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_b6 source_b bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_a7 source_a bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24
xtail_b7 source_b bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=2 ad=4.62 as=8.68 pd=28.66 ps=57.24

* Preamp pairs, wells tied to their sources
* W L = 6.5 um2 a device (offset), drawn as two units each, 2.6 uA/um for gm/Id near 12.5 at tt.
* L = 0.18 rather than 0.15 triples the output resistance at 80 uA (22 against 8 kohm at tt, 12.6
* against 5 at ff_cold) for 0.1 V more Vsg, which the tail can still afford.
xpair_a_sig1 pre_n vip source_a source_a sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24
xpair_a_sig2 pre_n vip source_a source_a sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24
xpair_a_ref1 pre_p refp source_a source_a sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24
xpair_a_ref2 pre_p refp source_a source_a sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24
xpair_b_sig1 pre_p vin source_b source_b sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24
xpair_b_sig2 pre_p vin source_b source_b sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24
xpair_b_ref1 pre_n refn source_b source_b sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24
xpair_b_ref2 pre_n refn source_b source_b sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24

* Preamp loads, bleeds and gain boost
* The bleeds take about 63% of each load's DC current (W L = 12.6 um2 for 2 mV of offset), so the
* 4.7 kohm loads sit at 0.34 V. A small cross-coupled pair on a 20 uA tail cancels about a
* quarter of the remaining output conductance (loop gain 0.23 to 0.33 over the corners, far from
* latching), mainly to hold the gain at ff_cold, where the pair's own output resistance is lowest.
xboost_tail boost_source bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.45 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xboost_p pre_p pre_n boost_source boost_source sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xboost_n pre_n pre_p boost_source boost_source sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbleed_p1 pre_p nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.35 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24
xbleed_p2 pre_p nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.35 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24
xbleed_n1 pre_n nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.35 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24
xbleed_n2 pre_n nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.35 nf=2 ad=2.97 as=5.58 pd=18.66 ps=37.24
* Each load is two 1.41 um resistors in series, 4.67 kohm in all at 0.34 V (tt) as the earlier
* w = 1 um, l = 13.2 um load, drawn interleaved p n n p
xload_p1 pre_p load_p vss sky130_fd_pr__res_high_po w=1.41 l=8.925
xload_p2 load_p vss vss sky130_fd_pr__res_high_po w=1.41 l=8.925
xload_n1 pre_n load_n vss sky130_fd_pr__res_high_po w=1.41 l=8.925
xload_n2 load_n vss vss sky130_fd_pr__res_high_po w=1.41 l=8.925

* Master latch, tracks while lclk is low
* 57 uA tail and 11.7 kohm loads give a 0 to 0.67 V swing around the 0.34 V slave input level.
xmaster_tail master_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.45 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmaster_clk_track master_track lclk master_tail master_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_clk_hold master_hold lclkb master_tail master_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_in_p master_p pre_n master_track master_track sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_in_n master_n pre_p master_track master_track sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_cross_p master_p master_n master_hold master_hold sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_cross_n master_n master_p master_hold master_hold sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_load_p master_p vss vss sky130_fd_pr__res_high_po w=0.35 l=10.8
xmaster_load_n master_n vss vss sky130_fd_pr__res_high_po w=0.35 l=10.8

* Slave latch, transparent while lclk is high
* 34 uA is enough here because the slave has a half period to settle.
xslave_tail slave_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.45 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
xslave_clk_track slave_track lclkb slave_tail slave_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslave_clk_hold slave_hold lclk slave_tail slave_tail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslave_in_p slave_p master_n slave_track slave_track sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xslave_in_n slave_n master_p slave_track slave_track sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xslave_cross_p slave_p slave_n slave_hold slave_hold sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xslave_cross_n slave_n slave_p slave_hold slave_hold sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Each load is two resistors in series, 20.0 kohm at 0.34 V (tt) as the earlier single
* l = 19.1 um one, which keeps the load row short
xslave_load_p1 slave_p slave_load_p vss sky130_fd_pr__res_high_po w=0.35 l=9.065
xslave_load_p2 slave_load_p vss vss sky130_fd_pr__res_high_po w=0.35 l=9.065
xslave_load_n1 slave_n slave_load_n vss sky130_fd_pr__res_high_po w=0.35 l=9.065
xslave_load_n2 slave_load_n vss vss sky130_fd_pr__res_high_po w=0.35 l=9.065

* CML to CMOS, 23 uA pair into an NMOS mirror, then two inverters to the back end
xcmos_tail cmos_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.45 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xcmos_in_p cmos_out slave_n cmos_tail cmos_tail sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmos_in_n cmos_mirror slave_p cmos_tail cmos_tail sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmos_diode cmos_mirror cmos_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmos_sink cmos_out cmos_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1_n therm_b cmos_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrive1_p therm_b cmos_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive2_n therm therm_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive2_p therm therm_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Preamp clamp, two diode-connected NMOS back to back across the outputs, off within a few
* hundred mV of balance
xclamp_p pre_p pre_p pre_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp_n pre_n pre_n pre_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends comparator_slice
