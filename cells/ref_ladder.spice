* Lestrel reference ladder, eight equal res_high_po segments with dummy sub-ladder loads at the ends

.subckt ref_ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss

* Each segment is five w = 1.41 um resistors in parallel, about 148 ohm at tt, so the
* string is about 1.2 kohm and a middle tap looks like 300 ohm to the slices.
* segment 0, vrefn to tap1
xseg0a vrefn tap1 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg0b vrefn tap1 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg0c vrefn tap1 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg0d vrefn tap1 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg0e vrefn tap1 vss sky130_fd_pr__res_high_po w=1.41 l=2

* segment 1
xseg1a tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg1b tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg1c tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg1d tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg1e tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2

* segment 2
xseg2a tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg2b tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg2c tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg2d tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg2e tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=2

* segment 3
xseg3a tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg3b tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg3c tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg3d tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg3e tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=2

* segment 4
xseg4a tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg4b tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg4c tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg4d tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg4e tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=2

* segment 5
xseg5a tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg5b tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg5c tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg5d tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg5e tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=2

* segment 6
xseg6a tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg6b tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg6c tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg6d tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg6e tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=2

* segment 7, tap7 to vrefp
xseg7a tap7 vrefp vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg7b tap7 vrefp vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg7c tap7 vrefp vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg7d tap7 vrefp vss sky130_fd_pr__res_high_po w=1.41 l=2
xseg7e tap7 vrefp vss sky130_fd_pr__res_high_po w=1.41 l=2

* dummy sub-ladders
* Every inner segment is bridged by two slice sub-ladders, each across two segments. The end
* segments are bridged by one only, so each end gets a dummy across its single segment at half
* a sub-ladder's resistance, which draws the same current and keeps all eight segments equal.
xdummy_low vrefn tap1 vss sky130_fd_pr__res_high_po w=2 l=10.33
xdummy_high tap7 vrefp vss sky130_fd_pr__res_high_po w=2 l=10.33

* wire estimate, taps to the slices
ctap1 tap1 vss 15f
ctap2 tap2 vss 15f
ctap3 tap3 vss 15f
ctap4 tap4 vss 15f
ctap5 tap5 vss 15f
ctap6 tap6 vss 15f
ctap7 tap7 vss 15f

.ends ref_ladder
