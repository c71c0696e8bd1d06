* dotaper_buf_hv_4: thick-oxide buffer, drive x4. X = A. Stage 1: 1 finger(s), stage 2: 4 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_4 A Y VDD VSS
XMN1 X A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1 X A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN2 Y X VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=4
XMP2 Y X VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=4
.ends
