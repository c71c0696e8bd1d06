* dotaper_decap_hv_9: decoupling capacitor, 9 sites. 3 nMOS gates held at VDD over VSS channel,
* 3 pMOS gates held at VSS over VDD channel (gate oxide between the rails).
.subckt dotaper_decap_hv_9 VDD VSS
XMN VSS VDD VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=3
XMP VDD VSS VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=3
.ends
