# cmp8 is combinational: a virtual clock times input-to-output paths.
current_design cmp8
set clk_period 10.0
create_clock -name vclk -period $clk_period
set_input_delay  [expr $clk_period * 0.2] -clock vclk [all_inputs]
set_output_delay [expr $clk_period * 0.2] -clock vclk [all_outputs]
set_load 0.02 [all_outputs]
