# Test input: therm's max delay not a number
set_input_delay -clock clk -max 2.5ns $therm
set_input_delay -clock clk -min 1.0 $therm
