* dotaper_decap_hv_9: decoupling capacitor, 9 sites. 3 nMOS gates held at VDD over VSS channel,
* 3 pMOS gates held at VSS over VDD channel (gate oxide between the rails).
.subckt dotaper_decap_hv_9 VDD VSS
MN VSS VDD VSS VSS sg13_hv_nmos m=1 w=3.3u l=0.45u ng=3
MP VDD VSS VDD VDD sg13_hv_pmos m=1 w=6.3u l=0.40u ng=3
.ends
