* dotaper_dfrbp_hv_2: thick-oxide positive-edge D flip-flop, active-low asynchronous clear, Q and Q_N, drive x2 (two-finger output inverters).
* Written from the circuit (not extracted): six-NAND edge-triggered core with RESET_B buffered (R)
* and CLK straight into N2 and N3, N1 = !(N4 N2), N2 = !(N1 CLK R), N3 = !(N2 CLK N4), N4 = !(N3 D R),
* QI = !(N2 QNI), QNI = !(QI N3 R), Q = !QNI, Q_N = !QI. Stacks listed from VSS up.
* Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_dfrbp_hv_2 CLK D RESET_B Q Q_N VDD VSS
* reset buffer RESET_B -> RB -> R
MNR1 RB RESET_B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPR1 RB RESET_B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNR2 R RB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPR2 R RB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* N2 = !(N1 CLK R)
MN2A S2A N1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN2B S2B CLK S2A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN2C N2 R S2B VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP2A N2 N1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP2B N2 CLK VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP2C N2 R VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* N1 = !(N4 N2)
MN1A S1A N4 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN1B N1 N2 S1A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1A N1 N4 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP1B N1 N2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* N4 = !(N3 D R)
MN4A S4A N3 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN4B S4B D S4A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN4C N4 R S4B VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP4A N4 N3 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP4B N4 D VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP4C N4 R VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* N3 = !(N2 CLK N4)
MN3A S3A N2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN3B S3B CLK S3A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN3C N3 N4 S3B VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP3A N3 N2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP3B N3 CLK VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP3C N3 N4 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* QNI = !(QI N3 R)
MN6A S6A QI VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN6B S6B N3 S6A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN6C QNI R S6B VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP6A QNI QI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP6B QNI N3 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP6C QNI R VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* QI = !(N2 QNI)
MN5A S5A N2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN5B QI QNI S5A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP5A QI N2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MP5B QI QNI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* outputs
MNQ Q QNI VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPQ Q QNI VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
MNQN Q_N QI VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPQN Q_N QI VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.40u ng=2
.ends
