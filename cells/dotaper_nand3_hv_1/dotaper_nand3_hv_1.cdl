* dotaper_nand3_hv_1: thick-oxide 3-input NAND, drive x1. Y = !(A & B & C).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_nand3_hv_1 A B C Y VDD VSS
MNA N1 A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB N2 B N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNC Y C N2 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA Y A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB Y B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPC Y C VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
