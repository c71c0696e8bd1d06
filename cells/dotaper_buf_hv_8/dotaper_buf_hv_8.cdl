* dotaper_buf_hv_8: thick-oxide buffer, drive x8. X = A. Stage 1: 3 finger(s), stage 2: 8 finger(s)
* of Wn 1.1u / Wp 2.1u, Ln 0.45u / Lp 0.40u. Stage 1 is the fewest whole fingers whose step to stage 2 is
* at most the optimum taper of the picker's fitted stage model (layout/cells.tcl, buf_first).
.subckt dotaper_buf_hv_8 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=3.3u l=0.45u ng=3
MP1 X A VDD VDD sg13_hv_pmos m=1 w=6.3u l=0.40u ng=3
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=8.8u l=0.45u ng=8
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=16.8u l=0.40u ng=8
.ends
