* dotaper_dly_hv_2: delay element of 2 stage(s). Each stage: a long-channel inverter (L 2.0u)
* followed by a restoring inverter (L 0.45u); Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dly_hv_2 A Y VDD VSS
XMN1a s1a A VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP1a s1a A VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN1b s1b s1a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1b s1b s1a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN2a s2a s1b VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP2a s2a s1b VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN2b Y s2a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP2b Y s2a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends
