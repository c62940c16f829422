* Lestrel back end in the converter benches, through d_cosim
* The deck adds the d_cosim model line, whose path differs by bench.

* control inputs behind 50 ohm
rrst_n rst_n_s rst_n 50
crst_n rst_n 0 5f
rtest_mode test_mode_s test_mode 50
ctest_mode test_mode 0 5f
rtrim_load trim_load_s trim_load 50
ctrim_load trim_load 0 5f
rscan_in scan_in_s scan_in 50
cscan_in scan_in 0 5f

ain [clk_digital rst_n test_mode trim_load scan_in therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+ [d_clk d_rst_n d_test_mode d_trim_load d_scan_in d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] logic_in
abackend [d_clk d_rst_n d_test_mode d_trim_load d_scan_in d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0]
+ [d_code2 d_code1 d_code0 d_scan_out d_frame d_transparent d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] lestrel_backend
aout [d_code2 d_code1 d_code0 d_scan_out d_frame d_transparent d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [code2 code1 code0 scan_out frame transparent trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] logic_out
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cscan_out scan_out 0 10f
cframe frame 0 10f

* Bridges that read therm keep one threshold, so a decision within a microvolt of its trip
* reaches the back end as 0 or 1, as the first flop resolves it in silicon.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
