create_clock -name trim_clk -period 20000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
