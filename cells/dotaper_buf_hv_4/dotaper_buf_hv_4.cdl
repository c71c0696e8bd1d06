* dotaper_buf_hv_4: thick-oxide buffer, drive x4. X = A. Stage 1: 2 finger(s), stage 2: 4 finger(s)
* of Wn 1.1u / Wp 2.1u, Ln 0.45u / Lp 0.40u. Stage 1 is the fewest whole fingers whose step to stage 2 is
* at most the optimum taper of the picker's fitted stage model (layout/cells.tcl, buf_first).
.subckt dotaper_buf_hv_4 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MP1 X A VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=4.4u l=0.45u ng=4
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=8.4u l=0.40u ng=4
.ends
