* dotaper_and3_hv_1: thick-oxide 3-input AND, drive x1: NAND3 (NB) and output inverter. X = A & B & C.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_and3_hv_1 A B C X VDD VSS
MNA NB A N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB N1 B N2 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNC N2 C VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA NB A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB NB B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPC NB C VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNX X NB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPX X NB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
