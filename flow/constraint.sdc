# tm_seq timing

current_design tm_seq

# Time the fastest clk of the oscillator, 1.2 MHz, with room for its jitter
set clk_period 833.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 10.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Bound the outputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Leave the synchronised inputs untimed, since they change at any time
set_false_path -from [get_ports {rst_n sample en_req*}]
