* dotaper_a21oi_hv_2: thick-oxide AND-OR-invert 2-1, drive x2 (every device two fingers). Y = !((A1 & A2) | B1).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_a21oi_hv_2 A1 A2 B1 Y VDD VSS
MNA1 Y A1 N1 VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MNA2 N1 A2 VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MNB1 Y B1 VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPA1 P1 A1 VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
MPA2 P1 A2 VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
MPB1 Y B1 P1 VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
.ends
