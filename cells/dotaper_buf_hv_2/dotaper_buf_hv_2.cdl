* dotaper_buf_hv_2: thick-oxide buffer, drive x2. X = A. Stage 1: 1 finger(s), stage 2: 2 finger(s)
* of Wn 1.1u / Wp 2.1u, Ln 0.45u / Lp 0.40u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_2 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1 X A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
.ends
