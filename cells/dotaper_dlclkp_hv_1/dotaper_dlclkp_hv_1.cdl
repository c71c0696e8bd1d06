* dotaper_dlclkp_hv_1: thick-oxide integrated clock gate (latch_posedge), drive x1.
* Written from the circuit (not extracted): GATE buffered (GN = !GATE, GD = !GN), CLK
* buffered (CB, CK), latch enable EN = !CK (open while CLK is low, after CK has fallen);
* SN = !(GD EN), RN = !(GN EN); NAND latch QI = !(SN QNI), QNI = !(RN QI);
* GCLK = QI & CK (NAND XB = !(QI CK) and inverter). Stacks listed from VSS up.
* Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_dlclkp_hv_1 CLK GATE GCLK VDD VSS
MNG1 GN GATE VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPG1 GN GATE VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNG2 GD GN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPG2 GD GN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNC1 CB CLK VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPC1 CB CLK VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNC2 CK CB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPC2 CK CB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNE EN CK VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPE EN CK VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* SN = !(GD EN)
MNSA SSA GD VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNSB SN EN SSA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPSA SN GD VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPSB SN EN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* RN = !(GN EN)
MNRA SRA GN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNRB RN EN SRA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPRA RN GN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPRB RN EN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* QI = !(SN QNI)
MNQA SQA SN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNQB QI QNI SQA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPQA QI SN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPQB QI QNI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* QNI = !(RN QI)
MNNA SNA RN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNNB QNI QI SNA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPNA QNI RN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPNB QNI QI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* GCLK = QI & CK: XB = !(QI CK) (CK at VSS), GCLK = !XB
MNXA SXA CK VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNXB XB QI SXA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPXA XB QI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPXB XB CK VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNX GCLK XB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPX GCLK XB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
