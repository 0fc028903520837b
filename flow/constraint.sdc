set period 20.0
create_clock -name clk -period $period [get_ports clk]

# The tester takes 30% of the period on each side, and may switch right at the edge.
set budget [expr {0.3 * $period}]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -max $budget -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max $budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]  ;# pF

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
