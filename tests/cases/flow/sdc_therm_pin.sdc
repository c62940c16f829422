# Test input: therm's delays from the clk pin, min first
create_clock -name clk -period 5.0 [get_ports clk]
set therm [get_ports {therm[*]}]
set_input_delay -clock clk -min 0.9 $therm
set_input_delay -clock clk   -max 2.5 $therm
set_input_delay {*}$outside -max 1.0 $controls
