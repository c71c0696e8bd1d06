* dotaper_tiehi_hv: constant 1. A diode-connected nMOS holds net G near VSS;
* the pMOS gated by G drives HI to VDD. No gate is tied to a rail.
.subckt dotaper_tiehi_hv HI VDD VSS
XMN G G VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP HI G VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends
