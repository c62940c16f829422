Lestrel power by block, the 64-sample sine's input at 200 MS/s

.include $ROOT/benches/trim_code4.spice

* each block on its own supply branch
vdd vdd 0 {vdd}
vdd_track vdd vdd_track 0
vdd_buffer vdd vdd_buffer 0
vdd_clock vdd vdd_clock 0
vdd_slices vdd vdd_slices 0

.param gain_ref = 1.052
.param period = 5n
vrefp_source vrefp_s 0 {0.40 + 0.2*gain_ref}
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 {0.40 - 0.2*gain_ref}
rrefn vrefn_s vrefn 10
ibias_source 0 ibias 100u
ribias ibias 0 1meg
vclkp_source clkp_s 0 pulse({vdd} 0 {period - 50p} 100p 100p {period/2 - 100p} {period})
rclkp clkp_s clkp 50
vclkn_source clkn_s 0 pulse(0 {vdd} {period - 50p} 100p 100p {period/2 - 100p} {period})
rclkn clkn_s clkn 50
vtransparent transparent 0 0

.param fin = {31/(64*period)}
vinp_source vinp_s 0 sin(0.45 0.2 {fin})
vinn_source vinn_s 0 sin(0.45 -0.2 {fin})
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* the core's instances, as in lestrel_core
xbias1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias4 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cbias_wire ibias 0 100f
xtrack vinp vinn holdp holdn clk_th transparent vdd_track 0 track_hold
xbuffer holdp holdn outp outn ibias vdd_buffer 0 input_buffer
coutp_wire outp 0 60f
coutn_wire outn 0 60f
xclock clkp clkn ibias lclk lclkb clk_th clk_digital vdd_clock 0 clock_buffer
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ref_ladder
xslice1 outp outn vrefn tap2 tap7 trim0 trim1 trim2 lclk lclkb ibias therm0 vdd_slices 0 comparator_slice
xslice2 outp outn tap1 tap3 tap6 trim3 trim4 trim5 lclk lclkb ibias therm1 vdd_slices 0 comparator_slice
xslice3 outp outn tap2 tap4 tap5 trim6 trim7 trim8 lclk lclkb ibias therm2 vdd_slices 0 comparator_slice
xslice4 outp outn tap3 tap5 tap4 trim9 trim10 trim11 lclk lclkb ibias therm3 vdd_slices 0 comparator_slice
xslice5 outp outn tap4 tap6 tap3 trim12 trim13 trim14 lclk lclkb ibias therm4 vdd_slices 0 comparator_slice
xslice6 outp outn tap5 tap7 tap2 trim15 trim16 trim17 lclk lclkb ibias therm5 vdd_slices 0 comparator_slice
xslice7 outp outn tap6 vrefp tap1 trim18 trim19 trim20 lclk lclkb ibias therm6 vdd_slices 0 comparator_slice
ctherm0 therm0 0 10f
ctherm1 therm1 0 10f
ctherm2 therm2 0 10f
ctherm3 therm3 0 10f
ctherm4 therm4 0 10f
ctherm5 therm5 0 10f
ctherm6 therm6 0 10f
cclk_digital clk_digital 0 10f

.options klu
.save i(vdd_track) i(vdd_buffer) i(vdd_clock) i(vdd_slices) i(vrefp_source) i(vrefn_source) v(ibias) v(vdd)
+ v(vrefp_s) v(vrefn_s)
.tran 50p {36*period} 0 50p

.control
run
* averages over 32 whole clocks after 4 of start-up
let track_w = v(vdd) * i(vdd_track)
let buffer_w = v(vdd) * i(vdd_buffer)
let clock_w = v(vdd) * i(vdd_clock)
let slices_w = v(vdd) * i(vdd_slices)
let ladder_w = -v(vrefp_s) * i(vrefp_source) - v(vrefn_s) * i(vrefn_source)
let bias_w = v(ibias) * 100e-6
meas tran track_avg avg track_w from=20n to=180n
meas tran buffer_avg avg buffer_w from=20n to=180n
meas tran clock_avg avg clock_w from=20n to=180n
meas tran slices_avg avg slices_w from=20n to=180n
meas tran ladder_avg avg ladder_w from=20n to=180n
meas tran bias_avg avg bias_w from=20n to=180n
let track_mw = track_avg * 1e3
let buffer_mw = buffer_avg * 1e3
let clock_mw = clock_avg * 1e3
let slices_mw = slices_avg * 1e3
let ladder_mw = ladder_avg * 1e3
let bias_mw = bias_avg * 1e3
let total_mw = track_mw + buffer_mw + clock_mw + slices_mw + ladder_mw + bias_mw
print track_mw buffer_mw clock_mw slices_mw ladder_mw bias_mw total_mw
.endc
