set period 20000
set port_budget [expr {0.2 * $period}]

create_clock -name trim_clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks trim_clk]
set_clock_uncertainty -hold 0.1 [get_clocks trim_clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set data_inputs [get_ports {trim_en range_pin en[*] src[*] trim[*] comp_out}]
set reset_input [get_ports rst_n]
set analog_outputs [get_ports {code[*] half comp_clk comp_en range sink[*] source[*]}]
set tester_outputs [get_ports {trim_code[*] trim_done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_inputs $reset_input]
set_load 0.02 [concat $analog_outputs $tester_outputs]

set_input_delay -max $port_budget -clock trim_clk $data_inputs
set_input_delay -min 0 -clock trim_clk $data_inputs

# rst_n clears the registers at once but is released without a synchroniser, so its
# release is timed against the clock by the recovery and removal checks of the registers
set_input_delay -max $port_budget -clock trim_clk $reset_input
set_input_delay -min 0 -clock trim_clk $reset_input

set_output_delay -max $port_budget -clock trim_clk [concat $analog_outputs $tester_outputs]
set_output_delay -min 0 -clock trim_clk [concat $analog_outputs $tester_outputs]
