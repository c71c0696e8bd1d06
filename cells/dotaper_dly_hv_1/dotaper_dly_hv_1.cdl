* dotaper_dly_hv_1: delay element of 1 stage(s). Each stage: a long-channel inverter (L 2.0u)
* followed by a restoring inverter (L 0.45u); Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dly_hv_1 A Y VDD VSS
MN1a s1a A VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP1a s1a A VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN1b Y s1a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1b Y s1a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends
