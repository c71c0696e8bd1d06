* dotaper_buf_hv_16: thick-oxide buffer, drive x16. X = A. Stage 1: 5 finger(s), stage 2: 16 finger(s)
* of Wn 1.1u / Wp 2.1u, Ln 0.45u / Lp 0.40u. Stage 1 is the fewest whole fingers whose step to stage 2 is
* at most the optimum taper of the picker's fitted stage model (layout/cells.tcl, buf_first).
.subckt dotaper_buf_hv_16 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=5.5u l=0.45u ng=5
MP1 X A VDD VDD sg13_hv_pmos m=1 w=10.5u l=0.40u ng=5
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=17.6u l=0.45u ng=16
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=33.6u l=0.40u ng=16
.ends
