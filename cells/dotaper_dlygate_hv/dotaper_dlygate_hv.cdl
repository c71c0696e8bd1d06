* dotaper_dlygate_hv: hold-fix delay gate. Input inverter (Ln 0.45u / Lp 0.40u), two long-channel
* inverters (L 2.0u), output inverter (Ln 0.45u / Lp 0.40u); all Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dlygate_hv A Y VDD VSS
MN1 n1 A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1 n1 A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MN2 n2 n1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP2 n2 n1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN3 n3 n2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP3 n3 n2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN4 Y n3 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP4 Y n3 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
