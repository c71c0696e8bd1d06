* dotaper_inv_hv_6: thick-oxide inverter, drive x6 (6 finger(s) of Wn 1.1u / Wp 2.1u, Ln 0.45u / Lp 0.40u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_6 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=6.6u l=0.45u ng=6
MP Y A VDD VDD sg13_hv_pmos m=1 w=12.6u l=0.40u ng=6
.ends
