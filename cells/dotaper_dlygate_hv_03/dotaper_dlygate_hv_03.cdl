* dotaper_dlygate_hv_03: hold-fix delay gate, 0.3 ns class (typ). Y = A.
* Narrow input inverter (Wn 0.4u / Wp 0.8u, L 0.8u: the delay) and a one-finger output
* inverter (Wn 1.1u / Wp 2.1u, Ln 0.45u / Lp 0.40u).
.subckt dotaper_dlygate_hv_03 A Y VDD VSS
MN0 n0 A VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.8u ng=1
MP0 n0 A VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.8u ng=1
MNY Y n0 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPY Y n0 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
