current_design sequencer

set clock_period 20.0
set output_budget [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# reset_n is asserted asynchronously and released through the synchroniser
set_false_path -from [get_ports reset_n]

set_output_delay $output_budget -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
