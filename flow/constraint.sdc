# dcoc at 10 MHz, ten times the calibration clock
current_design dcoc

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# cal and rst_n are asynchronous and enter through synchronisers, but an input
# delay keeps them timed like the rest so the flow buffers and repairs them
set_input_delay [expr {$clk_period * 0.2}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
