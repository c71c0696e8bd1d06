set_input_transition 0.2 [get_ports a]
set_load 0.2 [get_ports y]
