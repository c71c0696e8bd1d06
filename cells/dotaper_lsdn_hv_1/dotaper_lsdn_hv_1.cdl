* dotaper_lsdn_hv_1: level shifter down, Y = A; A at VDD (3.3 V), Y in the VDDL (1.2 V) domain, drive x1.
* Written from the circuit (not extracted). Thick oxide only; no pMOS at VDDL:
*   two VDD inverters A -> AB -> AA (Wn 1.1u / Wp 2.1u, L 0.45u, 1 finger);
*   all-nMOS output: MN3 (gate AB) pulls Y to VSS, MN4 (gate AA at VDD, drain VDDL) pulls Y up
*   to VDDL (1 finger(s) of 1.1u each).
.subckt dotaper_lsdn_hv_1 A Y VDDL VDD VSS
MN1 AB A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1 AB A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2 AA AB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP2 AA AB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN3 Y AB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN4 VDDL AA Y VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
.ends
