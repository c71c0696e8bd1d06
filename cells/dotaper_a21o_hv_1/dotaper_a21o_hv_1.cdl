* dotaper_a21o_hv_1: thick-oxide AND-OR 2-1, drive x1: AOI21 (YB) and output inverter. X = (A1 & A2) | B1.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_a21o_hv_1 A1 A2 B1 X VDD VSS
MNA1 N1 A1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNA2 YB A2 N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB1 YB B1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA1 P1 A1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPA2 P1 A2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB1 YB B1 P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNX X YB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPX X YB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
