* dotaper_or3_hv_1: thick-oxide 3-input OR, drive x1: NOR3 (NB) and output inverter. X = A | B | C.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_or3_hv_1 A B C X VDD VSS
MNA NB A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB NB B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNC NB C VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA NB A P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB P1 B P2 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPC P2 C VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNX X NB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPX X NB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
