* dotaper_inv_hv_1: thick-oxide inverter, drive x1 (1 finger(s) of Wn 1.1u / Wp 2.1u, Ln 0.45u / Lp 0.40u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_1 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP Y A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
