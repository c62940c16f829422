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

* ngspice runs a deck with XSPICE devices, as the back end's are, at trtol = 1 unless xtrtol
* names another. The ramp keeps that: with xtrtol = 7 and device bypass it had 4 wrong codes
* 25 mV or more from a threshold at ff_cold, comparator 1 firing from -350 mV (ramp, ff_cold,
* extracted slice, commit a358ec1), while tt, ss_cold and ss_hot held. At trtol = 1, 100 ps
* against 50 ps changed one code of 166 at tt, the sample at 200.0 mV.
.options klu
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
