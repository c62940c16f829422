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

# The tester's ports count from the registers' mean clock arrival once the tree is built, and
# from the clk port before it.
set outside [at_mean_arrival clk]

# Comparator outputs
# therm counts from the clk pin: clk_digital drives it, and its rising edge is the one that starts
# each decision in the comparators, so therm's arrival is measured from that edge (the
# therm_arrival bench: the whole converter on transistors, extracted slices, 10 fF on each therm
# and on clk_digital, 50 ps step with trtol = 1). The back end takes therm on the falling edge.
# Max: the latest arrival, 3 mV past a comparator's quiet trip right after an opposite
# full-scale sample, 2.226 ns at ss_hot (2.249 ns at a 25 ps step), rounded up to cover 2.256 ns
# at ff, 1.89 V, 85 C too. Min: the earliest change of any therm output after a full-scale
# decision, 1.077 ns at ff_cold and 0.997 ns at ff, 1.89 V, 85 C, rounded down. The rows
# therm_arrival and therm_earliest hold the bench's figures to these two numbers.
set_input_delay -clock clk -max 2.3 $therm
set_input_delay -clock clk -min 0.9 $therm

# Tester controls
# The tester changes them 1 ns after the rising edge, as the converter benches do. rst_n is
# driven the same way, and its release passes the reset synchronizer in any case.
set_input_delay {*}$outside -max 1.0 $controls
set_input_delay {*}$outside -min 0.5 $controls

# Outputs
# code, scan_out and frame are read on the rising edge, transparent and trim by the analog core.
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
