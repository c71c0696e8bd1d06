* dotaper_clkbuf_hv_4: thick-oxide clock buffer, drive x4. Y = A. Stage 1: 1 finger(s), stage 2: 4 finger(s)
* of Wn 0.8u / Wp 2.1u, Ln 0.45u / Lp 0.40u: the nMOS narrowed from the template's 1.1u so that tpLH ~ tpHL
* at FO4 (see the datasheet). Written from the circuit (not extracted).
.subckt dotaper_clkbuf_hv_4 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=0.8u l=0.45u ng=1
MP1 X A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=3.2u l=0.45u ng=4
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=8.4u l=0.40u ng=4
.ends
