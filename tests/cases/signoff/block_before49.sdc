# The constraints flow/block/sta.tcl set before issue 49 (written by hand from that script, as
# OpenSTA's write_sdc writes them): no derate, no clock uncertainty, no limits, I/O delays 0, loads
# 1.0 pF on the clock outputs and 0.05 pF on the others. tests/signoff.sh: must fail, naming the rows.
current_design dotaper_block
create_clock -name vclk -period 20.0000
set_input_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {clk_in}]
set_input_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {data_in}]
set_input_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {sel0}]
set_input_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {sel1}]
set_output_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {clk_out0}]
set_output_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {clk_out1}]
set_output_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {clk_out2}]
set_output_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {clk_out3}]
set_output_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {data_out}]
set_output_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {seq_out}]
set_output_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {status}]
set_load -pin_load 1.0000 [get_ports {clk_out0}]
set_load -pin_load 1.0000 [get_ports {clk_out1}]
set_load -pin_load 1.0000 [get_ports {clk_out2}]
set_load -pin_load 1.0000 [get_ports {clk_out3}]
set_load -pin_load 0.0500 [get_ports {data_out}]
set_load -pin_load 0.0500 [get_ports {seq_out}]
set_load -pin_load 0.0500 [get_ports {status}]
set_input_transition 0.2000 [get_ports {clk_in}]
set_input_transition 0.2000 [get_ports {data_in}]
set_input_transition 0.2000 [get_ports {sel0}]
set_input_transition 0.2000 [get_ports {sel1}]
