* dotaper_dlhq_hv_1: thick-oxide transparent-high D latch, output Q, drive x1.
* Written from the circuit (not extracted): D buffered (DN = !D, DD = !DN), GATE buffered
* (GB, G); SN = !(DD G), RN = !(DN G); NAND latch QI = !(SN QNI), QNI = !(RN QI); Q = !QNI.
* Stacks listed from VSS up. Wn 1.1u / Wp 2.1u per finger, Ln 0.45u / Lp 0.40u.
.subckt dotaper_dlhq_hv_1 D GATE Q VDD VSS
MND1 DN D VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPD1 DN D VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MND2 DD DN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPD2 DD DN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNG1 GB GATE VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPG1 GB GATE VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNG2 G GB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPG2 G GB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* SN = !(DD G)
MNSA SSA DD VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNSB SN G SSA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPSA SN DD VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPSB SN G VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* RN = !(DN G)
MNRA SRA DN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNRB RN G SRA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPRA RN DN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPRB RN G VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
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
* output
MNQ Q QNI VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPQ Q QNI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
