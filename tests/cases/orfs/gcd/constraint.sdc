# gcd on the Dotaper platform: ORFS's gcd constraints (one clock, inputs and outputs at 20 % of
# the period) with a clock period for the 3.3 V thick-oxide cells. The kit's 1.2 V gcd uses
# 2.8 ns ($FLOW_HOME/designs/ihp-sg13g2/gcd/constraint.sdc); the flow at 2.8 ns on our cells
# ended with a typ critical path of about 4.9 ns, so 6.0 ns was the design target at typ. With the
# pMOS at L 0.40 and the flip-flop's clock unbuffered, the flow closes setup at typ at 5.0 ns
# (5.0 / 5.4 / 6.0 ns tried: typ Fmax 208.0 / 192.6 / 179.1 MHz, the design re-optimised each time).
current_design gcd

set clk_name core_clock
set clk_port_name clk
set clk_period 5.0
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]

create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]

set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
