* dotaper_decap_hv_16: decoupling capacitor, 16 sites. 7 nMOS gates held at VDD over VSS channel,
* 7 pMOS gates held at VSS over VDD channel (gate oxide between the rails).
.subckt dotaper_decap_hv_16 VDD VSS
XMN VSS VDD VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=7
XMP VDD VSS VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=7
.ends
