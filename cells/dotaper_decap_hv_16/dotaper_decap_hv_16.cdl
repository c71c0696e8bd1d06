* dotaper_decap_hv_16: decoupling capacitor, 16 sites. 7 nMOS gates held at VDD over VSS channel,
* 7 pMOS gates held at VSS over VDD channel (gate oxide between the rails).
.subckt dotaper_decap_hv_16 VDD VSS
MN VSS VDD VSS VSS sg13_hv_nmos m=1 w=7.7u l=0.45u ng=7
MP VDD VSS VDD VDD sg13_hv_pmos m=1 w=14.7u l=0.40u ng=7
.ends
