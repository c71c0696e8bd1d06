* dotaper_hv.cdl: Dotaper cell schematics (cells/*/*.cdl, concatenated by char/char.mk)

* dotaper_a21o_hv_1: thick-oxide AND-OR 2-1, drive x1: AOI21 (YB) and output inverter. X = (A1 & A2) | B1.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_a21o_hv_1 A1 A2 B1 X VDD VSS
XMNA1 N1 A1 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNA2 YB A2 N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB1 YB B1 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA1 P1 A1 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPA2 P1 A2 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB1 YB B1 P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNX X YB VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPX X YB VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_a21oi_hv_1: thick-oxide AND-OR-invert 2-1, drive x1. Y = !((A1 & A2) | B1).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_a21oi_hv_1 A1 A2 B1 Y VDD VSS
XMNA1 Y A1 N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNA2 N1 A2 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB1 Y B1 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA1 P1 A1 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPA2 P1 A2 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB1 Y B1 P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_a22oi_hv_1: thick-oxide AND-OR-invert 2-2, drive x1. Y = !((A1 & A2) | (B1 & B2)).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_a22oi_hv_1 A1 A2 B1 B2 Y VDD VSS
XMNA1 NA A1 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNA2 Y A2 NA VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB1 Y B1 NB VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB2 NB B2 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA1 P1 A1 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPA2 P1 A2 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB1 Y B1 P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB2 Y B2 P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_and2_hv_1: thick-oxide 2-input AND, drive x1: NAND2 (NB) and output inverter. X = A & B.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_and2_hv_1 A B X VDD VSS
XMNA NB A N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB N1 B VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA NB A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB NB B VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNX X NB VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPX X NB VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_and3_hv_1: thick-oxide 3-input AND, drive x1: NAND3 (NB) and output inverter. X = A & B & C.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_and3_hv_1 A B C X VDD VSS
XMNA NB A N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB N1 B N2 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNC N2 C VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA NB A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB NB B VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPC NB C VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNX X NB VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPX X NB VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_buf_hv_1: thick-oxide buffer, drive x1. X = A. Stage 1: 1 finger(s), stage 2: 1 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_1 A Y VDD VSS
XMN1 X A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1 X A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN2 Y X VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP2 Y X VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_buf_hv_16: thick-oxide buffer, drive x16. X = A. Stage 1: 4 finger(s), stage 2: 16 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_16 A Y VDD VSS
XMN1 X A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=4
XMP1 X A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=4
XMN2 Y X VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=16
XMP2 Y X VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=16
.ends

* dotaper_buf_hv_2: thick-oxide buffer, drive x2. X = A. Stage 1: 1 finger(s), stage 2: 2 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_2 A Y VDD VSS
XMN1 X A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1 X A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN2 Y X VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=2
XMP2 Y X VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=2
.ends

* dotaper_buf_hv_4: thick-oxide buffer, drive x4. X = A. Stage 1: 1 finger(s), stage 2: 4 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_4 A Y VDD VSS
XMN1 X A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1 X A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN2 Y X VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=4
XMP2 Y X VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=4
.ends

* dotaper_buf_hv_8: thick-oxide buffer, drive x8. X = A. Stage 1: 2 finger(s), stage 2: 8 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_8 A Y VDD VSS
XMN1 X A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=2
XMP1 X A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=2
XMN2 Y X VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=8
XMP2 Y X VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=8
.ends

* dotaper_decap_hv_16: decoupling capacitor, 16 sites. 7 nMOS gates held at VDD over VSS channel,
* 7 pMOS gates held at VSS over VDD channel (gate oxide between the rails).
.subckt dotaper_decap_hv_16 VDD VSS
XMN VSS VDD VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=7
XMP VDD VSS VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=7
.ends

* dotaper_decap_hv_9: decoupling capacitor, 9 sites. 3 nMOS gates held at VDD over VSS channel,
* 3 pMOS gates held at VSS over VDD channel (gate oxide between the rails).
.subckt dotaper_decap_hv_9 VDD VSS
XMN VSS VDD VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=3
XMP VDD VSS VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=3
.ends

* dotaper_dly_hv_1: delay element of 1 stage(s). Each stage: a long-channel inverter (L 2.0u)
* followed by a restoring inverter (L 0.45u); Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dly_hv_1 A Y VDD VSS
XMN1a s1a A VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP1a s1a A VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN1b Y s1a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1b Y s1a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_dly_hv_2: delay element of 2 stage(s). Each stage: a long-channel inverter (L 2.0u)
* followed by a restoring inverter (L 0.45u); Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dly_hv_2 A Y VDD VSS
XMN1a s1a A VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP1a s1a A VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN1b s1b s1a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1b s1b s1a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN2a s2a s1b VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP2a s2a s1b VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN2b Y s2a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP2b Y s2a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_dly_hv_3: delay element of 3 stage(s). Each stage: a long-channel inverter (L 2.0u)
* followed by a restoring inverter (L 0.45u); Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dly_hv_3 A Y VDD VSS
XMN1a s1a A VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP1a s1a A VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN1b s1b s1a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1b s1b s1a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN2a s2a s1b VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP2a s2a s1b VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN2b s2b s2a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP2b s2b s2a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN3a s3a s2b VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP3a s3a s2b VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN3b Y s3a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP3b Y s3a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_dly_hv_4: delay element of 4 stage(s). Each stage: a long-channel inverter (L 2.0u)
* followed by a restoring inverter (L 0.45u); Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dly_hv_4 A Y VDD VSS
XMN1a s1a A VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP1a s1a A VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN1b s1b s1a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1b s1b s1a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN2a s2a s1b VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP2a s2a s1b VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN2b s2b s2a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP2b s2b s2a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN3a s3a s2b VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP3a s3a s2b VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN3b s3b s3a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP3b s3b s3a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN4a s4a s3b VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP4a s4a s3b VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN4b Y s4a VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP4b Y s4a VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_dlygate_hv: hold-fix delay gate. Input inverter (L 0.45u), two long-channel
* inverters (L 2.0u), output inverter (L 0.45u); all Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dlygate_hv A Y VDD VSS
XMN1 n1 A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1 n1 A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN2 n2 n1 VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP2 n2 n1 VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN3 n3 n2 VSS VSS sg13_hv_nmos w=1.1u l=2.0u m=1
XMP3 n3 n2 VDD VDD sg13_hv_pmos w=2.1u l=2.0u m=1
XMN4 Y n3 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP4 Y n3 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_fill_hv_1: filler, 1 site(s): rails and NWell only, no devices.
.subckt dotaper_fill_hv_1 VDD VSS
.ends

* dotaper_fill_hv_2: filler, 2 site(s): rails and NWell only, no devices.
.subckt dotaper_fill_hv_2 VDD VSS
.ends

* dotaper_fill_hv_4: filler, 4 site(s): rails and NWell only, no devices.
.subckt dotaper_fill_hv_4 VDD VSS
.ends

* dotaper_inv_hv_1: thick-oxide inverter, drive x1 (1 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_inv_hv_12: thick-oxide inverter, drive x12 (12 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_12 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=12
XMP Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=12
.ends

* dotaper_inv_hv_16: thick-oxide inverter, drive x16 (16 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_16 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=16
XMP Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=16
.ends

* dotaper_inv_hv_2: thick-oxide inverter, drive x2 (2 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_2 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=2
XMP Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=2
.ends

* dotaper_inv_hv_3: thick-oxide inverter, drive x3 (3 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_3 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=3
XMP Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=3
.ends

* dotaper_inv_hv_4: thick-oxide inverter, drive x4 (4 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_4 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=4
XMP Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=4
.ends

* dotaper_inv_hv_6: thick-oxide inverter, drive x6 (6 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_6 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=6
XMP Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=6
.ends

* dotaper_inv_hv_8: thick-oxide inverter, drive x8 (8 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_8 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=8
XMP Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=8
.ends

* dotaper_mux2_hv: thick-oxide 2:1 multiplexer, Y = S ? A1 : A0 (S high selects A1, S low selects A0).
* Written from the circuit (not extracted). All devices 1 finger, Wn 1.1u / Wp 2.1u, L 0.45u.
* S inverter (SB), clocked inverter on A0 (enabled by S low), clocked inverter on A1
* (enabled by S high) driving YB, output inverter YB -> Y.
.subckt dotaper_mux2_hv A0 A1 S Y VDD VSS
XMNS SB S VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPS SB S VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN0A N0 A0 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMN0C YB SB N0 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP0A P0 A0 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMP0C YB S P0 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMN1C YB S N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMN1A N1 A1 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP1C YB SB P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMP1A P1 A1 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNY Y YB VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPY Y YB VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_nand2_hv_1: thick-oxide 2-input NAND, drive x1. Y = !(A & B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nand2_hv_1 A B Y VDD VSS
XMNA N1 A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB Y B N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_nand2_hv_2: thick-oxide 2-input NAND, drive x2 (two fingers per device). Y = !(A & B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nand2_hv_2 A B Y VDD VSS
XMNA N1 A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=2
XMNB Y B N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=2
XMPA Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=2
XMPB Y B VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=2
.ends

* dotaper_nand2b_hv_1: thick-oxide 2-input NAND with inverted input A_N, drive x1. Y = !(!A_N & B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nand2b_hv_1 A_N B Y VDD VSS
XMNI AI A_N VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPI AI A_N VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNA N1 AI VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB Y B N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA Y AI VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_nand3_hv_1: thick-oxide 3-input NAND, drive x1. Y = !(A & B & C).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nand3_hv_1 A B C Y VDD VSS
XMNA N1 A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB N2 B N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNC Y C N2 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA Y A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPC Y C VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_nor2_hv_1: thick-oxide 2-input NOR, drive x1. Y = !(A | B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nor2_hv_1 A B Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB Y B VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA P1 A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB Y B P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_nor2_hv_2: thick-oxide 2-input NOR, drive x2 (two fingers per device). Y = !(A | B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nor2_hv_2 A B Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=2
XMNB Y B VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=2
XMPA P1 A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=2
XMPB Y B P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=2
.ends

* dotaper_nor2b_hv_1: thick-oxide 2-input NOR with inverted input B_N, drive x1. Y = !(A | !B_N).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nor2b_hv_1 A B_N Y VDD VSS
XMNI BI B_N VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPI BI B_N VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNA Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB Y BI VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA Y A P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB P1 BI VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_nor3_hv_1: thick-oxide 3-input NOR, drive x1. Y = !(A | B | C).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nor3_hv_1 A B C Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB Y B VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNC Y C VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA P1 A VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB P2 B P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPC Y C P2 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_o21a_hv_1: thick-oxide OR-AND 2-1, drive x1: OAI21 (YB) and output inverter. X = (A1 | A2) & B1.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_o21a_hv_1 A1 A2 B1 X VDD VSS
XMNA1 N1 A1 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNA2 N1 A2 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB1 YB B1 N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA1 P1 A1 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPA2 YB A2 P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB1 YB B1 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNX X YB VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPX X YB VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_o21ai_hv_1: thick-oxide OR-AND-invert 2-1, drive x1. Y = !((A1 | A2) & B1).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_o21ai_hv_1 A1 A2 B1 Y VDD VSS
XMNA1 N1 A1 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNA2 N1 A2 VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB1 Y B1 N1 VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA1 Y A1 P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPA2 P1 A2 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB1 Y B1 VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_or2_hv_1: thick-oxide 2-input OR, drive x1: NOR2 (NB) and output inverter. X = A | B.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_or2_hv_1 A B X VDD VSS
XMNA NB A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB NB B VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA NB A P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB P1 B VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNX X NB VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPX X NB VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_or3_hv_1: thick-oxide 3-input OR, drive x1: NOR3 (NB) and output inverter. X = A | B | C.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_or3_hv_1 A B C X VDD VSS
XMNA NB A VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNB NB B VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMNC NB C VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPA NB A P1 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPB P1 B P2 VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMPC P2 C VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
XMNX X NB VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMPX X NB VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_tap_hv: well tap. N+ tie of the NWell to VDD, P+ tie of the substrate to VSS; no devices.
.subckt dotaper_tap_hv VDD VSS
.ends

* dotaper_tiehi_hv: constant 1. A diode-connected nMOS holds net G near VSS;
* the pMOS gated by G drives HI to VDD. No gate is tied to a rail.
.subckt dotaper_tiehi_hv HI VDD VSS
XMN G G VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP HI G VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends

* dotaper_tielo_hv: constant 0. A diode-connected pMOS holds net G near VDD;
* the nMOS gated by G pulls LO to VSS. No gate is tied to a rail.
.subckt dotaper_tielo_hv LO VDD VSS
XMN LO G VSS VSS sg13_hv_nmos w=1.1u l=0.45u m=1
XMP G G VDD VDD sg13_hv_pmos w=2.1u l=0.45u m=1
.ends
