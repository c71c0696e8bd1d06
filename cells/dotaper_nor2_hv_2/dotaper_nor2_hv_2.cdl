* dotaper_nor2_hv_2: thick-oxide 2-input NOR, drive x2 (two fingers per device). Y = !(A | B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nor2_hv_2 A B Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=2
XMNB Y B VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=2
XMPA P1 A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=2
XMPB Y B P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=2
.ends
