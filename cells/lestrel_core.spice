* Lestrel analog core: T/H, buffer, ladder, seven comparator slices and the clock buffer

.subckt lestrel_core vinp vinn vrefp vrefn ibias clkp clkn transparent
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 clk_digital vdd vss

* master bias diode, four units for 100 uA
xbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cbias_wire ibias vss 100f

* front end
xtrack vinp vinn holdp holdn clk_th transparent vdd vss track_hold
xbuffer holdp holdn outp outn ibias vdd vss input_buffer
* wire estimate, buffer outputs along the seven slices
coutp_wire outp vss 60f
coutn_wire outn vss 60f

* clocks
xclock clkp clkn ibias lclk lclkb clk_th clk_digital vdd vss clock_buffer

* references
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ref_ladder

* comparators, slice k between main taps k-1 and k+1, refn from tap 8-k
xslice1 outp outn vrefn tap2 tap7 trim0 trim1 trim2 lclk lclkb ibias therm0 vdd vss comparator_slice
xslice2 outp outn tap1 tap3 tap6 trim3 trim4 trim5 lclk lclkb ibias therm1 vdd vss comparator_slice
xslice3 outp outn tap2 tap4 tap5 trim6 trim7 trim8 lclk lclkb ibias therm2 vdd vss comparator_slice
xslice4 outp outn tap3 tap5 tap4 trim9 trim10 trim11 lclk lclkb ibias therm3 vdd vss comparator_slice
xslice5 outp outn tap4 tap6 tap3 trim12 trim13 trim14 lclk lclkb ibias therm4 vdd vss comparator_slice
xslice6 outp outn tap5 tap7 tap2 trim15 trim16 trim17 lclk lclkb ibias therm5 vdd vss comparator_slice
xslice7 outp outn tap6 vrefp tap1 trim18 trim19 trim20 lclk lclkb ibias therm6 vdd vss comparator_slice

.ends lestrel_core
