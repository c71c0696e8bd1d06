* dotaper_mux2_hv_2: thick-oxide 2:1 multiplexer, Y = S ? A1 : A0 (S high selects A1, S low selects A0).
* Written from the circuit (not extracted). All devices 1 finger except the output inverter (2 fingers), Wn 1.1u / Wp 2.1u, Ln 0.45u / Lp 0.40u.
* S inverter (SB), clocked inverter on A0 (enabled by S low), clocked inverter on A1
* (enabled by S high) driving YB, output inverter YB -> Y (drive x2).
.subckt dotaper_mux2_hv_2 A0 A1 S Y VDD VSS
MNS SB S VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPS SB S VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MN0A N0 A0 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN0C YB SB N0 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP0A P0 A0 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP0C YB S P0 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MN1C YB S N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN1A N1 A1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1C YB SB P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP1A P1 A1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNY Y YB VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPY Y YB VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
.ends
