# gcd on the Dotaper platform: ORFS's gcd constraints (one clock, inputs and outputs at 20 % of
# the period) with a clock period for the 3.3 V thick-oxide cells and every other value of the
# sign-off spec (spec/signoff.tsv; issue 49: tests/signoff.sh and `make gcd` compare the SDC ORFS
# writes with it). The kit's 1.2 V gcd uses 2.8 ns ($FLOW_HOME/designs/ihp-sg13g2/gcd/constraint.sdc).
# The spec signs setup off at slow (and typ): 5.0 ns closed typ only (slow WNS -2.15 ns before the
# spec's derate, uncertainty and per-corner RC); at 8.0 ns with them the slow WNS was -2.44 ns (the
# register-to-output path, 8.7 ns of clock latency and logic at slow, ORFS optimising at typ), which
# needs at least 11.1 ns with the output delay at 20 %: the period is 12.0 ns.
current_design gcd

set clk_name core_clock
set clk_port_name clk
set clk_period 12.0
set clk_io_pct 0.20

set clk_port [get_ports $clk_port_name]

create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]

set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
set_input_transition 0.20 $non_clock_inputs
set_load 0.020 [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_max_transition 0.50 -clock_path [all_clocks]
set_max_transition 1.50 [current_design]
set_max_fanout 16 [current_design]
