Lestrel full-scale ramp at 200 MS/s

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice
.include $ROOT/benches/backend_fixture.spice
.model lestrel_backend d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lestrel_cosim.vvp"] delay=300p

* ramp from -420 to +420 mV differential over 168 clocks, after reset and flush
.param ramp_start = 20n
.param ramp_stop = {ramp_start + 168*period}
vinp_source vinp_s 0 pwl(0 {0.45 - 0.21} ramp_start {0.45 - 0.21} ramp_stop {0.45 + 0.21})
vinn_source vinn_s 0 pwl(0 {0.45 + 0.21} ramp_start {0.45 + 0.21} ramp_stop {0.45 - 0.21})
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* normal mode after reset
vrst_n rst_n_s 0 pwl(0 0 11n 0 11.1n {vdd})
vtest_mode test_mode_s 0 0
vtrim_load trim_load_s 0 0
vscan_in scan_in_s 0 0

* The judged samples keep 25 mV from every threshold, so the ramp takes a 100 ps step with the
* default truncation-error tolerance and device bypass. ngspice gives a deck with XSPICE devices
* trtol = 1 unless xtrtol names another, so the tolerance is named here. Against trtol = 1
* without bypass at the same step this changed three codes of 166 at tt, the samples at -290.0,
* +100.0 and +295.0 mV, each within 10 mV of a trip and none judged, and took half the time
* (ramp, tt, final front end, extracted slice).
.options klu xtrtol=7 bypass=1
.save v(clkp) v(rst_n) v(vinp_s) v(vinn_s) v(code0) v(code1) v(code2)
.tran 50p {ramp_stop + 4*period} 0 100p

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
wrdata ramp.txt clkp rstn vdiff code0 code1 code2
.endc
.end
