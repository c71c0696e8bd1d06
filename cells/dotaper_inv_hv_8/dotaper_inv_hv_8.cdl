* dotaper_inv_hv_8: thick-oxide inverter, drive x8 (8 finger(s) of Wn 1.1u / Wp 2.1u, Ln 0.45u / Lp 0.40u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_8 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=8.8u l=0.45u ng=8
MP Y A VDD VDD sg13_hv_pmos m=1 w=16.8u l=0.40u ng=8
.ends
