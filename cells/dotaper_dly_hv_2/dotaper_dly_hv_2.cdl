* dotaper_dly_hv_2: delay element of 2 stage(s). Each stage: a long-channel inverter (L 2.0u)
* followed by a restoring inverter (L 0.45u); Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dly_hv_2 A Y VDD VSS
MN1a s1a A VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP1a s1a A VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN1b s1b s1a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1b s1b s1a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2a s2a s1b VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP2a s2a s1b VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN2b Y s2a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP2b Y s2a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends
