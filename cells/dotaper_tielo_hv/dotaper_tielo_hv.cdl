* dotaper_tielo_hv: constant 0. A diode-connected pMOS holds net G near VDD;
* the nMOS gated by G pulls LO to VSS. No gate is tied to a rail.
.subckt dotaper_tielo_hv LO VDD VSS
MN LO G VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP G G VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
