# Back end of the Lestrel converter, 200 MHz on clk_digital
source /opt/signoff/sdc.tcl

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drive and load
set controls [get_ports {rst_n test_mode trim_load scan_in}]
set therm [get_ports {therm[*]}]
set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]

# Port delays count from the registers' mean clock arrival once the tree is built, and from
# the clk port before it.
set outside [at_mean_arrival clk]

# Comparator outputs
# The slave latch is transparent while clk is high, so therm settles within the 0.7 ns
# regeneration and the CMOS stage after the rising edge, and the back end takes it on the
# falling edge.
set_input_delay {*}$outside -max 1.0 $therm
set_input_delay {*}$outside -min 0.1 $therm

# Tester controls
# The tester changes them 1 ns after the rising edge, as the converter benches do. rst_n is
# driven the same way, and its release passes the reset synchronizer in any case.
set_input_delay {*}$outside -max 1.0 $controls
set_input_delay {*}$outside -min 0.5 $controls

# Outputs
# code, scan_out and frame are read on the rising edge, transparent and trim by the analog core.
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
