* dotaper_xor2_hv_1: thick-oxide 2-input XOR, drive x1: NOR2 (N = !(A | B)) and an AND-OR-invert
* Y = !((A & B) | N). Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_xor2_hv_1 A B Y VDD VSS
MNNA N A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNNB N B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPNB P2 B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPNA N A P2 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNA Y A N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB N1 B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNN Y N VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA P1 A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB P1 B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPN Y N P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
