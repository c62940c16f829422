Lestrel coherent sine, 64 samples of 31 cycles at 200 MS/s, untrimmed

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice
.include $ROOT/benches/backend_fixture.spice
.model lestrel_backend d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lestrel_cosim.vvp"] delay=300p

* 31/64 of the sampling rate, 800 mV p-p differential
.param fin = {31/(64*period)}
.param amplitude = 0.4
vinp_source vinp_s 0 sin(0.45 {amplitude/2} {fin} 0 0 10)
vinn_source vinn_s 0 sin(0.45 {-amplitude/2} {fin} 0 0 10)
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* normal mode after reset, every comparator at its reset code
vrst_n rst_n_s 0 pwl(0 0 11n 0 11.1n {vdd})
vtest_mode test_mode_s 0 0
vtrim_load trim_load_s 0 0
vscan_in scan_in_s 0 0

* ngspice runs a deck with XSPICE devices, as the back end's are, at trtol = 1 unless xtrtol
* names another, so this record is taken with trtol = 1 at a 50 ps step, the setting of the
* normal-mode trip searches.
.options klu
.save v(clkp) v(rst_n) v(vinp_s) v(vinn_s) v(code0) v(code1) v(code2) i(vdd) i(vrefp_source) i(vrefn_source)
+ v(ibias) v(vrefp_s) v(vrefn_s) v(vdd)
.tran 50p {76*period}

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(vinp_s) - v(vinn_s)
let clkp = v(clkp)
let rstn = v(rst_n)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
wrdata sine64.txt clkp rstn vdiff code0 code1 code2

* power from the supply, both references and the bias source, over 60 whole clocks
let supply_w = -v(vdd) * i(vdd)
let reference_w = -v(vrefp_s) * i(vrefp_source) - v(vrefn_s) * i(vrefn_source)
let bias_w = v(ibias) * 100e-6
let total_w = supply_w + reference_w + bias_w
meas tran total_avg avg total_w from=50n to=350n
meas tran supply_avg avg supply_w from=50n to=350n
let power_mw = total_avg * 1e3
let supply_mw = supply_avg * 1e3
print power_mw
print supply_mw
.endc
.end
