* dotaper_dly_hv_3: delay element of 3 stage(s). Y = A.
* Narrow minimum-length input inverter (Wn 0.4u / Wp 0.8u, Ln 0.45u / Lp 0.40u), 3 narrow long-channel
* inverter(s) (Wn 0.4u / Wp 0.8u, L 1.45u), a narrow restoring inverter (Ln 0.45u / Lp 0.40u), and a
* one-finger output inverter (Wn 1.1u / Wp 2.1u, Ln 0.45u / Lp 0.40u).
.subckt dotaper_dly_hv_3 A Y VDD VSS
MN0 n0 A VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
MP0 n0 A VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.40u ng=1
MN1 n1 n0 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP1 n1 n0 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MN2 n2 n1 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP2 n2 n1 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MN3 n3 n2 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP3 n3 n2 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MNR nr n3 VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
MPR nr n3 VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.40u ng=1
MNY Y nr VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPY Y nr VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
