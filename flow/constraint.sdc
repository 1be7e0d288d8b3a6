current_design thuslope_seq

# CLOCK
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# HOST ON THE SAME CLOCK
set host_inputs [list start k* preload* t1_long test_mode cmp]
set_input_delay -max [expr 0.2 * $clk_period] -clock clk [get_ports $host_inputs]
set_input_delay -min 0.5 -clock clk [get_ports $host_inputs]
set_output_delay -max [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# rst_n is asserted asynchronously and released through the two-stage synchronizer.
set_false_path -from [get_ports rst_n]
