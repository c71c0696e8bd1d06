* dotaper_nor3_hv_1: thick-oxide 3-input NOR, drive x1. Y = !(A | B | C).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nor3_hv_1 A B C Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB Y B VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNC Y C VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA P1 A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB P2 B P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPC Y C P2 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends
