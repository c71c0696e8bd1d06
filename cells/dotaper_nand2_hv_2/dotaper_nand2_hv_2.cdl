* dotaper_nand2_hv_2: thick-oxide 2-input NAND, drive x2 (two fingers per device). Y = !(A & B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nand2_hv_2 A B Y VDD VSS
XMNA N1 A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=2
XMNB Y B N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=2
XMPA Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=2
XMPB Y B VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=2
.ends
