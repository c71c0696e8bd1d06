* dotaper_inv_hv_6: thick-oxide inverter, drive x6 (6 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_6 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=6
XMP Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=6
.ends
