* dotaper_lsup_hv_4: level shifter up, Y = A; A in the VDDL (1.2 V) domain, Y at VDD (3.3 V), drive x4.
* Written from the circuit (not extracted). Thick oxide only; VDDL drives one nMOS gate, no pMOS
* sits at VDDL. Cross-coupled pMOS latch X/XB with a single-ended input:
*   MN1 (gate A) pulls X low when A = 1; MN2 (gate VDDL, source A) pulls XB low when A = 0;
*   MP1 (gate XB) and MP2 (gate X): narrow long pMOS that MN1/MN2 overpower at 1.08 V gate drive;
*   MN5 (gate X) holds XB low while X is high: with VDDL off the cell powers up to Y = 0;
*   output inverter X -> Y (4 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u).
.subckt dotaper_lsup_hv_4 A Y VDDL VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=4.4u l=0.45u ng=4
MN2 XB VDDL A VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MN5 XB X VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1 X XB VDD VDD sg13_hv_pmos m=1 w=0.6u l=1.0u ng=1
MP2 XB X VDD VDD sg13_hv_pmos m=1 w=0.6u l=2.0u ng=1
MN3 Y X VSS VSS sg13_hv_nmos m=1 w=4.4u l=0.45u ng=4
MP3 Y X VDD VDD sg13_hv_pmos m=1 w=8.4u l=0.45u ng=4
.ends
