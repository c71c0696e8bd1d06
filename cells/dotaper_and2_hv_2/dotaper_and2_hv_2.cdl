* dotaper_and2_hv_2: thick-oxide 2-input AND, drive x2: NAND2 (NB) and a two-finger output inverter. X = A & B.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_and2_hv_2 A B X VDD VSS
MNA NB A N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB N1 B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA NB A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB NB B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNX X NB VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPX X NB VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
.ends
