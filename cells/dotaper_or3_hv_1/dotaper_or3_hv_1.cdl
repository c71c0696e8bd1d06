* dotaper_or3_hv_1: thick-oxide 3-input OR, drive x1: NOR3 (NB) and output inverter. X = A | B | C.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_or3_hv_1 A B C X VDD VSS
XMNA NB A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB NB B VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNC NB C VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA NB A P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB P1 B P2 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPC P2 C VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNX X NB VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPX X NB VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends
