* Lestrel track-and-hold, NMOS switches with dummies onto MIM hold capacitors

.subckt track_hold inp inn holdp holdn clk_th transparent vdd vss

* gate driver, gate = clk_th or transparent
* The NOR's series pull-up is small. It acts when clk_th falls, so it delays the sampling
* edge, about 175 ps from clk_th to the switch gate at tt (settling bench). Re-tracking goes
* through the NOR's pull-down and is the faster edge.
xnor_p1 nor_mid clk_th vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xnor_p2 track_b transparent nor_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xnor_n1 track_b clk_th vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xnor_n2 track_b transparent vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* switch gate, 12/6 um for a 70 ps fall into both switches
xgate_p gate track_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xgate_n gate track_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58

* The dummy gate is taken one inverter after the switch gate, so the dummies close only
* after the switches have opened and take their charge from the isolated hold node.
xdummy_p gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xdummy_n gate_b gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58

* wire estimate
cgate gate vss 10f
cgate_b gate_b vss 5f

* switches, 24 um for Ron under 150 ohm at 0.65 V, ss_hot
xswitch_p inp gate holdp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xswitch_n inn gate holdn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74

* Half-size dummies, 12 um a side. They leave a common-mode pedestal because more than half
* of the switch charge goes to the hold side behind the 500 ohm source. The buffer's bias no
* longer reads the hold nodes and each slice compares its own pair of sides, so that is harmless.
xdummy_swp holdp gate_b holdp vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xdummy_swn holdn gate_b holdn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16

* hold capacitors, 32 fF, small because the buffer input already holds most of the charge
xcap_p holdp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcap_n holdn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* wire estimate
cwire_p holdp vss 5f
cwire_n holdn vss 5f

.ends track_hold
