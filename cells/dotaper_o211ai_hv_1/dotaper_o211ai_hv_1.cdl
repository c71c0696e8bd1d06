* dotaper_o211ai_hv_1: thick-oxide OR-AND-invert 2-1-1, drive x1. Y = !((A1 | A2) & B1 & C1).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_o211ai_hv_1 A1 A2 B1 C1 Y VDD VSS
MNA1 N1 A1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNA2 N1 A2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB1 N2 B1 N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNC1 Y C1 N2 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA1 P1 A1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPA2 Y A2 P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB1 Y B1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPC1 Y C1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
