current_design megrim_seq

set clk_period 125.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# rst_n is asserted asynchronously and released through the two-stage synchroniser
set_false_path -from [get_ports rst_n]

set_input_delay $io_delay -clock clk [get_ports {en rate bit_c}]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
