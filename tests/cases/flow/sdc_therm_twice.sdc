# Test input: therm's max delay set twice
set_input_delay -clock clk -max 2.5 $therm
set_input_delay -clock clk -max 2.0 $therm
set_input_delay -clock clk -min 1.0 $therm
