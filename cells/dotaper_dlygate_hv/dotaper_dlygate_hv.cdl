* dotaper_dlygate_hv: hold-fix delay gate. Input inverter (L 0.45u), two long-channel
* inverters (L 2.0u), output inverter (L 0.45u); all Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dlygate_hv A Y VDD VSS
XMN1 n1 A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1 n1 A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN2 n2 n1 VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP2 n2 n1 VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN3 n3 n2 VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP3 n3 n2 VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN4 Y n3 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP4 Y n3 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends
