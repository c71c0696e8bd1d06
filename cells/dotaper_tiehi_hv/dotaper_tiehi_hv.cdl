* dotaper_tiehi_hv: constant 1. A diode-connected nMOS holds net G near VSS;
* the pMOS gated by G drives HI to VDD. No gate is tied to a rail.
.subckt dotaper_tiehi_hv HI VDD VSS
MN G G VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP HI G VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
