* Lestrel input buffer, degenerated PMOS pair with resistor loads

.subckt input_buffer inp inn outp outn nbias vdd vss

* reference current, four units of 25 uA
xunit1 reference_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xunit2 reference_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xunit3 reference_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xunit4 reference_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58

* The reference is a scaled replica of one tail and its half of the pair. Its inputs sit on
* the hold nodes, so its drain follows the pair's source common mode and the tails copy the
* reference at their own Vsd. A plain diode mirror lost 20 to 59% of the tail current to the
* short-channel Vds dependence. The replica input runs at a lower Vsd than the pair and
* reads 40 to 100 mV high, so the tails carry 1.42 mA at tt on a 12:1 width ratio.
xreference replica reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=2 ad=20.3 as=40.6 pd=0.58 ps=141.2

* replica inputs, together 1/14 of a pair device for its current density
xreplica_p reference_gate inp replica replica sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=1 ad=3.132 as=3.132 pd=11.38 ps=11.38
xreplica_n reference_gate inn replica replica sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=1 ad=3.132 as=3.132 pd=11.38 ps=11.38

* The tail gates are fed through about 43 kohm, which with their own 2.6 pF gives roughly
* 100 ns. The replica then follows the average input common mode, not each sample's
* pedestal, which had moved the tails by 2 mV within a hold. The bias needs about 0.5 us to
* settle, so transients must take their operating point with the switches in track.
xfilter reference_gate pbias vss sky130_fd_pr__res_high_po w=0.35 l=43

* tails, 1680 um for |Vdsat| of 74 mV at ss_cold
xtail_p source_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1680 l=0.15 nf=24 ad=243.6 as=263.9 pd=6.96 ps=147.5
xtail_n source_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1680 l=0.15 nf=24 ad=243.6 as=263.9 pd=6.96 ps=147.5

* input pair, wells on the sources, 300 um
xpair_p outn inp source_p source_p sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=29.28
xpair_n outp inn source_n source_n sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=29.28

* n-well of each pair device to substrate, about 300 um2
cwell_p source_p vss 45f
cwell_n source_n vss 45f

* degeneration, about 560 ohm for G = 0.98 at tt
xdegen source_p source_n vss sky130_fd_pr__res_high_po w=2.85 l=3.7

* loads, about 280 ohm for a 0.40 V output common mode at tt
xload_p outp vss vss sky130_fd_pr__res_high_po w=5.73 l=3.67
xload_n outn vss vss sky130_fd_pr__res_high_po w=5.73 l=3.67

* wire estimate
cwire_outp outp vss 10f
cwire_outn outn vss 10f

.ends input_buffer
