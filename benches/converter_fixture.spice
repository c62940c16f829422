* Lestrel converter fixture: bench supplies, references, bias, clocks and the analog core
* A deck adds the inputs and either the back end (backend_fixture.spice) or bench levels on
* transparent and the trim pins.

* gain from the converter input to the buffer output in normal mode (G x H, fe_op at tt),
* which sets the ladder ends
.param gain_ref = 1.052
.param period = 5n

vdd vdd 0 {vdd}

* references behind 10 ohm
vrefp_source vrefp_s 0 {0.40 + 0.2*gain_ref}
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 {0.40 - 0.2*gain_ref}
rrefn vrefn_s vrefn 10

* bias current into the pin, 1 Mohm beside it
ibias_source 0 ibias 100u
ribias ibias 0 1meg

* clocks behind 50 ohm, high for track, falling edges at whole periods
* The clock starts high so that the operating point is taken with the T/H tracking.
vclkp_source clkp_s 0 pulse({vdd} 0 {period - 50p} 100p 100p {period/2 - 100p} {period})
rclkp clkp_s clkp 50
vclkn_source clkn_s 0 pulse(0 {vdd} {period - 50p} 100p 100p {period/2 - 100p} {period})
rclkn clkn_s clkn 50

* analog core
xcore vinp vinn vrefp vrefn ibias clkp clkn transparent
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 clk_digital vdd 0 lestrel_core

* back end inputs, wire estimate
ctherm0 therm0 0 10f
ctherm1 therm1 0 10f
ctherm2 therm2 0 10f
ctherm3 therm3 0 10f
ctherm4 therm4 0 10f
ctherm5 therm5 0 10f
ctherm6 therm6 0 10f
cclk_digital clk_digital 0 10f
