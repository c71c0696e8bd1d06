# cmp8 is combinational: a virtual clock times input-to-output paths.
# Every value below is the sign-off spec's (spec/signoff.tsv; issue 49): tests/signoff.sh compares the
# SDC ORFS writes (6_final.sdc) with the spec, row by row.
current_design cmp8
set clk_period 10.0
create_clock -name vclk -period $clk_period
# io.delay_fraction, io.input_transition, io.output_load
set_input_delay  [expr $clk_period * 0.20] -clock vclk [all_inputs]
set_output_delay [expr $clk_period * 0.20] -clock vclk [all_outputs]
set_input_transition 0.20 [all_inputs]
set_load 0.020 [all_outputs]
# derate.late, derate.early (cell and net delays alike)
set_timing_derate -late 1.05
set_timing_derate -early 0.95
# clock.uncertainty.setup, clock.uncertainty.hold, clock.max_transition, design.max_transition, design.max_fanout
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_max_transition 0.50 -clock_path [all_clocks]
set_max_transition 1.50 [current_design]
set_max_fanout 16 [current_design]
