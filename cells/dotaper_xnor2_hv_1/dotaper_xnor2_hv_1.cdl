* dotaper_xnor2_hv_1: thick-oxide 2-input XNOR, drive x1: NAND2 (N = !(A & B)) and an OR-AND-invert
* Y = !((A | B) & N). Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_xnor2_hv_1 A B Y VDD VSS
MNNB N2 B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNNA N A N2 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPNA N A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPNB N B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNA Q A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB Q B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNN Y N Q VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA Y A P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPB P1 B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPN Y N VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
