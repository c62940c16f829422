# Test input: therm's delays from the registers' mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1.0 $therm
set_input_delay {*}$outside -min 0.1 $therm
