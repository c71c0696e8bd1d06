* dotaper_clkinv_hv_2: thick-oxide clock inverter, drive x2 (2 finger(s) of Wn 0.66u / Wp 2.1u, Ln 0.45u / Lp 0.40u): the nMOS
* narrowed from the template's 1.1u so that tpLH ~ tpHL at FO4 (see the datasheet). Y = !A.
* Written from the circuit (not extracted).
.subckt dotaper_clkinv_hv_2 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=1.32u l=0.45u ng=2
MP Y A VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
.ends
