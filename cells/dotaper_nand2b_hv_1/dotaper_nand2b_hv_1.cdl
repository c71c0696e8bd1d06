* dotaper_nand2b_hv_1: thick-oxide 2-input NAND with inverted input A_N, drive x1. Y = !(!A_N & B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_nand2b_hv_1 A_N B Y VDD VSS
MNI AI A_N VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPI AI A_N VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNA N1 AI VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB Y B N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA Y AI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB Y B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
