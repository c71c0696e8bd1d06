# STA case for char/stacheck.tcl: a 4-stage inverter taper (x1, x2 with a side
# fan-out to a second x1, x4, x16) from input a into 1 pF at output y.
set_input_transition 0.1 [get_ports a]
set_load 1.0 [get_ports y]
