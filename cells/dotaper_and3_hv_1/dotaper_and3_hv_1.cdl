* dotaper_and3_hv_1: thick-oxide 3-input AND, drive x1: NAND3 (NB) and output inverter. X = A & B & C.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_and3_hv_1 A B C X VDD VSS
XMNA NB A N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB N1 B N2 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNC N2 C VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA NB A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB NB B VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPC NB C VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNX X NB VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPX X NB VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends
