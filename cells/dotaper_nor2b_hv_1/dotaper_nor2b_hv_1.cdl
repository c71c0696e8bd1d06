* dotaper_nor2b_hv_1: thick-oxide 2-input NOR with inverted input B_N, drive x1. Y = !(A | !B_N).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_nor2b_hv_1 A B_N Y VDD VSS
MNI BI B_N VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPI BI B_N VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNA Y A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB Y BI VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA Y A P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB P1 BI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
