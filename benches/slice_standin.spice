* Stand-in for the seven comparator inputs on one buffer output

.subckt slice_standin in vdd vss
* Each device runs at about 35 uA with its drain near 0.35 V. The shared source is held by a
* current source and a large capacitor, so the gates see their full Cgs at signal frequencies.

ifeed vdd source 245u
cbypass source vss 1n
vdrain drain vss 0.35

* seven preamp input devices
xin1 drain in source source sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=11.16 ps=11.16
xin2 drain in source source sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=11.16 ps=11.16
xin3 drain in source source sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=11.16 ps=11.16
xin4 drain in source source sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=11.16 ps=11.16
xin5 drain in source source sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=11.16 ps=11.16
xin6 drain in source source sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=11.16 ps=11.16
xin7 drain in source source sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=11.16 ps=11.16

* wire estimate
cwire in vss 40f
.ends slice_standin
