* dotaper_o22ai_hv_1: thick-oxide OR-AND-invert 2-2, drive x1. Y = !((A1 | A2) & (B1 | B2)).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_o22ai_hv_1 A1 A2 B1 B2 Y VDD VSS
MNA1 N1 A1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNA2 N1 A2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB1 Y B1 N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB2 Y B2 N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA1 PA A1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPA2 Y A2 PA VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB1 Y B1 PB VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB2 PB B2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
