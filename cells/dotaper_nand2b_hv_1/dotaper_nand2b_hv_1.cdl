* dotaper_nand2b_hv_1: thick-oxide 2-input NAND with inverted input A_N, drive x1. Y = !(!A_N & B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nand2b_hv_1 A_N B Y VDD VSS
XMNI AI A_N VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPI AI A_N VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNA N1 AI VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB Y B N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA Y AI VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends
