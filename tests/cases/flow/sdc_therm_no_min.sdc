# Test input: therm's max delay alone
set_input_delay -clock clk -max 2.5 $therm
