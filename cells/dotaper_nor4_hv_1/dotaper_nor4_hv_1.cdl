* dotaper_nor4_hv_1: thick-oxide 4-input NOR, drive x1. Y = !(A | B | C | D).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_nor4_hv_1 A B C D Y VDD VSS
MNA Y A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB Y B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNC Y C VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MND Y D VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA P1 A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB P2 B P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPC P3 C P2 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPD Y D P3 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
