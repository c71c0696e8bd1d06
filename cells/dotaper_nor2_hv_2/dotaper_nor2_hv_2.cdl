* dotaper_nor2_hv_2: thick-oxide 2-input NOR, drive x2 (two fingers per device). Y = !(A | B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_nor2_hv_2 A B Y VDD VSS
MNA Y A VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MNB Y B VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPA P1 A VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
MPB Y B P1 VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
.ends
