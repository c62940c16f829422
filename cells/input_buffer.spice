* Lestrel input buffer, degenerated PMOS pair with resistor loads

.subckt input_buffer inp inn outp outn nbias vdd vss

* Widlar sink from the bench diode
* The 16:1 NMOS in weak inversion over 1 kohm of res_high_po sinks about 130 uA that rises with
* temperature and falls with the resistor corner. A plain copy of the bench current left the
* buffer gain 0.87 at sf, 85 C, low resistors and 1.11 at fs, -20 C, high resistors.
xwidlar reference_gate nbias widlar_source vss sky130_fd_pr__nfet_01v8 w=640 l=1 nf=64 ad=92.8 as=95.7 pd=18.56 ps=19.14
xwidlar_res widlar_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* fixed 50 uA back into the reference node, which steepens the Widlar's slopes by about 1.6
xoffset_unit offset_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xoffset_diode offset_gate offset_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xoffset reference_gate offset_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* replica gate level, a quarter of the supply (0.45 V at 1.8 V)
xlevel_top vdd replica_level vss sky130_fd_pr__res_high_po w=0.35 l=60
xlevel_bottom replica_level vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* The reference is a scaled tail with a replica of its half of the pair below it, so its drain
* sits near the pair's source common mode. The replica gates sit on a fixed level rather than
* on the hold nodes. On the hold nodes the replica pair followed the lower input, and after
* 300 ns of alternating full scale the tails ran 13% low (memory bench, tt).
xreference replica reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100.5 l=0.16 nf=2 ad=14.57 as=29.15 pd=0.58 ps=101.4
xreplica_p reference_gate replica_level replica replica sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=1 ad=3.132 as=3.132 pd=11.38 ps=11.38
xreplica_n reference_gate replica_level replica replica sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=1 ad=3.132 as=3.132 pd=11.38 ps=11.38

* about 100 ns into the tail gates
* The 5 pF holds the tail gates against the charge that each common-mode step of the source
* nodes puts through the tails' Cgd. Without it that charge left the tails 0.45% low after
* alternating full-scale samples (memory bench, ss_cold).
xfilter reference_gate pbias vss sky130_fd_pr__res_high_po w=0.35 l=10
xpbias_cap pbias vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Tails at L = 0.16 rather than 0.15. Their output conductance adds to the degeneration and
* cancels the pair's own output conductance over process. At 0.15 it overshot (gain +6% at ff,
* -5% at ss), at 0.45 it was lost (-9% at ff, +7% at ss).
xtail_p source_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1792 l=0.16 nf=24 ad=259.8 as=281.5 pd=6.96 ps=157.3
xtail_n source_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1792 l=0.16 nf=24 ad=259.8 as=281.5 pd=6.96 ps=157.3

* input pair, wells on the sources, 300 um
xpair_p outn inp source_p source_p sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=29.28
xpair_n outp inn source_n source_n sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=29.28

* n-well of each pair device to substrate, about 300 um2
cwell_p source_p vss 45f
cwell_n source_n vss 45f

* degeneration
xdegen source_p source_n vss sky130_fd_pr__res_high_po w=2.85 l=2.7

* loads for a 0.40 V output common mode at tt
xload_p outp vss vss sky130_fd_pr__res_high_po w=5.73 l=3.78
xload_n outn vss vss sky130_fd_pr__res_high_po w=5.73 l=3.78

* wire estimate
cwire_outp outp vss 10f
cwire_outn outn vss 10f

.ends input_buffer
