###############################################################################
# Created by write_sdc
###############################################################################
current_design rodwell_trim
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name trim_clk -period 20000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {trim_clk}]
set_input_delay 4000.0000 -clock [get_clocks {trim_clk}] -max -add_delay [get_ports {trim_en}]
set_output_delay 4000.0000 -clock [get_clocks {trim_clk}] -max -add_delay [get_ports {trim_done}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {trim_done}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -net_delay -early 0.9700
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -late 1.0800
###############################################################################
# Design Rules
###############################################################################
