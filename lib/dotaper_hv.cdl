* dotaper_hv.cdl: Dotaper cell schematics (cells/*/*.cdl, concatenated by char/char.mk)

* dotaper_a21o_hv_1: thick-oxide AND-OR 2-1, drive x1: AOI21 (YB) and output inverter. X = (A1 & A2) | B1.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_a21o_hv_1 A1 A2 B1 X VDD VSS
MNA1 N1 A1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNA2 YB A2 N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB1 YB B1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA1 P1 A1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPA2 P1 A2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB1 YB B1 P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNX X YB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPX X YB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_a21oi_hv_1: thick-oxide AND-OR-invert 2-1, drive x1. Y = !((A1 & A2) | B1).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_a21oi_hv_1 A1 A2 B1 Y VDD VSS
MNA1 Y A1 N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNA2 N1 A2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB1 Y B1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA1 P1 A1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPA2 P1 A2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB1 Y B1 P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_a21oi_hv_2: thick-oxide AND-OR-invert 2-1, drive x2 (every device two fingers). Y = !((A1 & A2) | B1).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_a21oi_hv_2 A1 A2 B1 Y VDD VSS
MNA1 Y A1 N1 VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MNA2 N1 A2 VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MNB1 Y B1 VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPA1 P1 A1 VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
MPA2 P1 A2 VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
MPB1 Y B1 P1 VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
.ends

* dotaper_a22oi_hv_1: thick-oxide AND-OR-invert 2-2, drive x1. Y = !((A1 & A2) | (B1 & B2)).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_a22oi_hv_1 A1 A2 B1 B2 Y VDD VSS
MNA1 NA A1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNA2 Y A2 NA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB1 Y B1 NB VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB2 NB B2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA1 P1 A1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPA2 P1 A2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB1 Y B1 P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB2 Y B2 P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_and2_hv_1: thick-oxide 2-input AND, drive x1: NAND2 (NB) and output inverter. X = A & B.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_and2_hv_1 A B X VDD VSS
MNA NB A N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB N1 B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA NB A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB NB B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNX X NB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPX X NB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_and2_hv_2: thick-oxide 2-input AND, drive x2: NAND2 (NB) and a two-finger output inverter. X = A & B.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_and2_hv_2 A B X VDD VSS
MNA NB A N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB N1 B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA NB A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB NB B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNX X NB VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPX X NB VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
.ends

* dotaper_and3_hv_1: thick-oxide 3-input AND, drive x1: NAND3 (NB) and output inverter. X = A & B & C.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_and3_hv_1 A B C X VDD VSS
MNA NB A N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB N1 B N2 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNC N2 C VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA NB A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB NB B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPC NB C VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNX X NB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPX X NB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_antenna_hv: antenna diode, an N+ diffusion in the p-substrate (kit device dantenna,
* anode = substrate VSS, cathode = A) that discharges the routing on A during processing.
* Written from the circuit (not extracted): N+ 0.48u x 1.1u, area 0.528 um2, perimeter 3.16 um.
.subckt dotaper_antenna_hv A VDD VSS
DD1 VSS A dantenna m=1 w=0.48u l=1.1u a=0.528p p=3.16u
.ends

* dotaper_buf_hv_1: thick-oxide buffer, drive x1. X = A. Stage 1: 1 finger(s), stage 2: 1 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_1 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1 X A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_buf_hv_16: thick-oxide buffer, drive x16. X = A. Stage 1: 5 finger(s), stage 2: 16 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u. Stage 1 is the fewest whole fingers whose step to stage 2 is
* at most the optimum taper of the picker's fitted stage model (layout/cells.tcl, buf_first).
.subckt dotaper_buf_hv_16 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=5.5u l=0.45u ng=5
MP1 X A VDD VDD sg13_hv_pmos m=1 w=10.5u l=0.45u ng=5
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=17.6u l=0.45u ng=16
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=33.6u l=0.45u ng=16
.ends

* dotaper_buf_hv_2: thick-oxide buffer, drive x2. X = A. Stage 1: 1 finger(s), stage 2: 2 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_2 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1 X A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
.ends

* dotaper_buf_hv_4: thick-oxide buffer, drive x4. X = A. Stage 1: 2 finger(s), stage 2: 4 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u. Stage 1 is the fewest whole fingers whose step to stage 2 is
* at most the optimum taper of the picker's fitted stage model (layout/cells.tcl, buf_first).
.subckt dotaper_buf_hv_4 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MP1 X A VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=4.4u l=0.45u ng=4
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=8.4u l=0.45u ng=4
.ends

* dotaper_buf_hv_8: thick-oxide buffer, drive x8. X = A. Stage 1: 3 finger(s), stage 2: 8 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u. Stage 1 is the fewest whole fingers whose step to stage 2 is
* at most the optimum taper of the picker's fitted stage model (layout/cells.tcl, buf_first).
.subckt dotaper_buf_hv_8 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=3.3u l=0.45u ng=3
MP1 X A VDD VDD sg13_hv_pmos m=1 w=6.3u l=0.45u ng=3
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=8.8u l=0.45u ng=8
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=16.8u l=0.45u ng=8
.ends

* dotaper_clkbuf_hv_2: thick-oxide clock buffer, drive x2. Y = A. Stage 1: 1 finger(s), stage 2: 2 finger(s)
* of Wn 0.7u / Wp 2.1u, L 0.45u: the nMOS narrowed from the template's 1.1u so that tpLH ~ tpHL
* at FO4 (see the datasheet). Written from the circuit (not extracted).
.subckt dotaper_clkbuf_hv_2 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MP1 X A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=1.4u l=0.45u ng=2
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
.ends

* dotaper_clkbuf_hv_4: thick-oxide clock buffer, drive x4. Y = A. Stage 1: 1 finger(s), stage 2: 4 finger(s)
* of Wn 0.7u / Wp 2.1u, L 0.45u: the nMOS narrowed from the template's 1.1u so that tpLH ~ tpHL
* at FO4 (see the datasheet). Written from the circuit (not extracted).
.subckt dotaper_clkbuf_hv_4 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MP1 X A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=2.8u l=0.45u ng=4
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=8.4u l=0.45u ng=4
.ends

* dotaper_clkbuf_hv_8: thick-oxide clock buffer, drive x8. Y = A. Stage 1: 2 finger(s), stage 2: 8 finger(s)
* of Wn 0.7u / Wp 2.1u, L 0.45u: the nMOS narrowed from the template's 1.1u so that tpLH ~ tpHL
* at FO4 (see the datasheet). Written from the circuit (not extracted).
.subckt dotaper_clkbuf_hv_8 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=1.4u l=0.45u ng=2
MP1 X A VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=5.6u l=0.45u ng=8
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=16.8u l=0.45u ng=8
.ends

* dotaper_clkinv_hv_2: thick-oxide clock inverter, drive x2 (2 finger(s) of Wn 0.55u / Wp 2.1u, L 0.45u): the nMOS
* narrowed from the template's 1.1u so that tpLH ~ tpHL at FO4 (see the datasheet). Y = !A.
* Written from the circuit (not extracted).
.subckt dotaper_clkinv_hv_2 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=2
MP Y A VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
.ends

* dotaper_clkinv_hv_4: thick-oxide clock inverter, drive x4 (4 finger(s) of Wn 0.55u / Wp 2.1u, L 0.45u): the nMOS
* narrowed from the template's 1.1u so that tpLH ~ tpHL at FO4 (see the datasheet). Y = !A.
* Written from the circuit (not extracted).
.subckt dotaper_clkinv_hv_4 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=4
MP Y A VDD VDD sg13_hv_pmos m=1 w=8.4u l=0.45u ng=4
.ends

* dotaper_decap_hv_16: decoupling capacitor, 16 sites. 7 nMOS gates held at VDD over VSS channel,
* 7 pMOS gates held at VSS over VDD channel (gate oxide between the rails).
.subckt dotaper_decap_hv_16 VDD VSS
MN VSS VDD VSS VSS sg13_hv_nmos m=1 w=7.7u l=0.45u ng=7
MP VDD VSS VDD VDD sg13_hv_pmos m=1 w=14.7u l=0.45u ng=7
.ends

* dotaper_decap_hv_9: decoupling capacitor, 9 sites. 3 nMOS gates held at VDD over VSS channel,
* 3 pMOS gates held at VSS over VDD channel (gate oxide between the rails).
.subckt dotaper_decap_hv_9 VDD VSS
MN VSS VDD VSS VSS sg13_hv_nmos m=1 w=3.3u l=0.45u ng=3
MP VDD VSS VDD VDD sg13_hv_pmos m=1 w=6.3u l=0.45u ng=3
.ends

* dotaper_dfrbp_hv_1: thick-oxide positive-edge D flip-flop, active-low asynchronous clear, Q and Q_N, drive x1.
* Written from the circuit (not extracted): six-NAND edge-triggered core with CLK and RESET_B
* buffered (CK, R), N1 = !(N4 N2), N2 = !(N1 CK R), N3 = !(N2 CK N4), N4 = !(N3 D R),
* QI = !(N2 QNI), QNI = !(QI N3 R), Q = !QNI, Q_N = !QI. Stacks listed from VSS up.
* Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_dfrbp_hv_1 CLK D RESET_B Q Q_N VDD VSS
* clock buffer CLK -> CB -> CK
MNC1 CB CLK VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPC1 CB CLK VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNC2 CK CB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPC2 CK CB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* reset buffer RESET_B -> RB -> R
MNR1 RB RESET_B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPR1 RB RESET_B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNR2 R RB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPR2 R RB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* N2 = !(N1 CK R)
MN2A S2A N1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN2B S2B CK S2A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN2C N2 R S2B VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP2A N2 N1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP2B N2 CK VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP2C N2 R VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* N1 = !(N4 N2)
MN1A S1A N4 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN1B N1 N2 S1A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1A N1 N4 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP1B N1 N2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* N4 = !(N3 D R)
MN4A S4A N3 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN4B S4B D S4A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN4C N4 R S4B VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP4A N4 N3 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP4B N4 D VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP4C N4 R VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* N3 = !(N2 CK N4)
MN3A S3A N2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN3B S3B CK S3A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN3C N3 N4 S3B VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP3A N3 N2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP3B N3 CK VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP3C N3 N4 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* QNI = !(QI N3 R)
MN6A S6A QI VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN6B S6B N3 S6A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN6C QNI R S6B VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP6A QNI QI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP6B QNI N3 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP6C QNI R VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* QI = !(N2 QNI)
MN5A S5A N2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN5B QI QNI S5A VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP5A QI N2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP5B QI QNI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* outputs
MNQ Q QNI VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPQ Q QNI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNQN Q_N QI VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPQN Q_N QI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dlclkp_hv_1: thick-oxide integrated clock gate (latch_posedge), drive x1.
* Written from the circuit (not extracted): GATE buffered (GN = !GATE, GD = !GN), CLK
* buffered (CB, CK), latch enable EN = !CK (open while CLK is low, after CK has fallen);
* SN = !(GD EN), RN = !(GN EN); NAND latch QI = !(SN QNI), QNI = !(RN QI);
* GCLK = QI & CK (NAND XB = !(QI CK) and inverter). Stacks listed from VSS up.
* Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_dlclkp_hv_1 CLK GATE GCLK VDD VSS
MNG1 GN GATE VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPG1 GN GATE VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNG2 GD GN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPG2 GD GN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNC1 CB CLK VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPC1 CB CLK VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNC2 CK CB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPC2 CK CB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNE EN CK VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPE EN CK VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* SN = !(GD EN)
MNSA SSA GD VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNSB SN EN SSA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPSA SN GD VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPSB SN EN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* RN = !(GN EN)
MNRA SRA GN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNRB RN EN SRA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPRA RN GN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPRB RN EN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* QI = !(SN QNI)
MNQA SQA SN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNQB QI QNI SQA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPQA QI SN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPQB QI QNI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* QNI = !(RN QI)
MNNA SNA RN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNNB QNI QI SNA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPNA QNI RN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPNB QNI QI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* GCLK = QI & CK: XB = !(QI CK) (CK at VSS), GCLK = !XB
MNXA SXA CK VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNXB XB QI SXA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPXA XB QI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPXB XB CK VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNX GCLK XB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPX GCLK XB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dlhq_hv_1: thick-oxide transparent-high D latch, output Q, drive x1.
* Written from the circuit (not extracted): D buffered (DN = !D, DD = !DN), GATE buffered
* (GB, G); SN = !(DD G), RN = !(DN G); NAND latch QI = !(SN QNI), QNI = !(RN QI); Q = !QNI.
* Stacks listed from VSS up. Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_dlhq_hv_1 D GATE Q VDD VSS
MND1 DN D VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPD1 DN D VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MND2 DD DN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPD2 DD DN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNG1 GB GATE VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPG1 GB GATE VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNG2 G GB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPG2 G GB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* SN = !(DD G)
MNSA SSA DD VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNSB SN G SSA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPSA SN DD VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPSB SN G VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* RN = !(DN G)
MNRA SRA DN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNRB RN G SRA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPRA RN DN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPRB RN G VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* QI = !(SN QNI)
MNQA SQA SN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNQB QI QNI SQA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPQA QI SN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPQB QI QNI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* QNI = !(RN QI)
MNNA SNA RN VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNNB QNI QI SNA VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPNA QNI RN VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPNB QNI QI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* output
MNQ Q QNI VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPQ Q QNI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dly_hv_1: delay element of 1 stage(s). Y = A.
* Narrow minimum-length input inverter (Wn 0.4u / Wp 0.8u, L 0.45u), 1 narrow long-channel
* inverter(s) (Wn 0.4u / Wp 0.8u, L 1.45u), a narrow restoring inverter (L 0.45u), and a
* one-finger output inverter (Wn 1.1u / Wp 2.1u, L 0.45u).
.subckt dotaper_dly_hv_1 A Y VDD VSS
MN0 n0 A VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
MP0 n0 A VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.45u ng=1
MN1 n1 n0 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP1 n1 n0 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MNR nr n1 VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
MPR nr n1 VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.45u ng=1
MNY Y nr VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPY Y nr VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dly_hv_2: delay element of 2 stage(s). Y = A.
* Narrow minimum-length input inverter (Wn 0.4u / Wp 0.8u, L 0.45u), 2 narrow long-channel
* inverter(s) (Wn 0.4u / Wp 0.8u, L 1.45u), and a
* one-finger output inverter (Wn 1.1u / Wp 2.1u, L 0.45u).
.subckt dotaper_dly_hv_2 A Y VDD VSS
MN0 n0 A VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
MP0 n0 A VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.45u ng=1
MN1 n1 n0 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP1 n1 n0 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MN2 n2 n1 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP2 n2 n1 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MNY Y n2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPY Y n2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dly_hv_3: delay element of 3 stage(s). Y = A.
* Narrow minimum-length input inverter (Wn 0.4u / Wp 0.8u, L 0.45u), 3 narrow long-channel
* inverter(s) (Wn 0.4u / Wp 0.8u, L 1.45u), a narrow restoring inverter (L 0.45u), and a
* one-finger output inverter (Wn 1.1u / Wp 2.1u, L 0.45u).
.subckt dotaper_dly_hv_3 A Y VDD VSS
MN0 n0 A VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
MP0 n0 A VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.45u ng=1
MN1 n1 n0 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP1 n1 n0 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MN2 n2 n1 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP2 n2 n1 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MN3 n3 n2 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP3 n3 n2 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MNR nr n3 VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
MPR nr n3 VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.45u ng=1
MNY Y nr VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPY Y nr VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dly_hv_4: delay element of 4 stage(s). Y = A.
* Narrow minimum-length input inverter (Wn 0.4u / Wp 0.8u, L 0.45u), 4 narrow long-channel
* inverter(s) (Wn 0.4u / Wp 0.8u, L 1.45u), and a
* one-finger output inverter (Wn 1.1u / Wp 2.1u, L 0.45u).
.subckt dotaper_dly_hv_4 A Y VDD VSS
MN0 n0 A VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
MP0 n0 A VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.45u ng=1
MN1 n1 n0 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP1 n1 n0 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MN2 n2 n1 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP2 n2 n1 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MN3 n3 n2 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP3 n3 n2 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MN4 n4 n3 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.45u ng=1
MP4 n4 n3 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.45u ng=1
MNY Y n4 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPY Y n4 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dly_prog_hv: 2-bit programmable delay, Y = A delayed by code {S1,S0} (S1 the MSB).
* Written from the circuit (not extracted). Tapped delay line into a 4:1 mux tree:
*   three delay stages in series (each as dotaper_dly_hv_1: long-channel inverter L 2.0u,
*   restoring inverter L 0.45u) give taps T0 = A, T1, T2, T3;
*   level 0: two 2:1 muxes on S0 (M0 = S0 ? T1 : A, M1 = S0 ? T3 : T2);
*   level 1: one 2:1 mux on S1 (Y = S1 ? M1 : M0). Each mux as dotaper_mux2_hv:
*   S inverter, two clocked inverters into YB, output inverter. Wn 1.1u / Wp 2.1u, 1 finger.
.subckt dotaper_dly_prog_hv A S1 S0 Y VDD VSS
* delay stage 1: A -> T1
MND1a D1S A VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MPD1a D1S A VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MND1b T1 D1S VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPD1b T1 D1S VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* delay stage 2: T1 -> T2
MND2a D2S T1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MPD2a D2S T1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MND2b T2 D2S VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPD2b T2 D2S VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* delay stage 3: T2 -> T3
MND3a D3S T2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MPD3a D3S T2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MND3b T3 D3S VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPD3b T3 D3S VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* mux M0: M0 = S0 ? T1 : A
MNM0S M0SB S0 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM0S M0SB S0 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNM00A M0N0 A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM00C M0YB M0SB M0N0 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM00A M0P0 A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPM00C M0YB S0 M0P0 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNM01C M0YB S0 M0N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM01A M0N1 T1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM01C M0YB M0SB M0P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPM01A M0P1 T1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNM0Y M0 M0YB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM0Y M0 M0YB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* mux M1: M1 = S0 ? T3 : T2
MNM1S M1SB S0 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM1S M1SB S0 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNM10A M1N0 T2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM10C M1YB M1SB M1N0 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM10A M1P0 T2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPM10C M1YB S0 M1P0 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNM11C M1YB S0 M1N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM11A M1N1 T3 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM11C M1YB M1SB M1P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPM11A M1P1 T3 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNM1Y M1 M1YB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM1Y M1 M1YB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
* mux M2: Y = S1 ? M1 : M0
MNM2S M2SB S1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM2S M2SB S1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNM20A M2N0 M0 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM20C M2YB M2SB M2N0 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM20A M2P0 M0 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPM20C M2YB S1 M2P0 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNM21C M2YB S1 M2N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM21A M2N1 M1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM21C M2YB M2SB M2P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPM21A M2P1 M1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNM2Y Y M2YB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM2Y Y M2YB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dlygate_hv: hold-fix delay gate. Input inverter (L 0.45u), two long-channel
* inverters (L 2.0u), output inverter (L 0.45u); all Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dlygate_hv A Y VDD VSS
MN1 n1 A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1 n1 A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2 n2 n1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP2 n2 n1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN3 n3 n2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP3 n3 n2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN4 Y n3 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP4 Y n3 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dlygate_hv_03: hold-fix delay gate, 0.3 ns class (typ). Y = A.
* Narrow input inverter (Wn 0.4u / Wp 0.8u, L 0.8u: the delay) and a one-finger output
* inverter (Wn 1.1u / Wp 2.1u, L 0.45u).
.subckt dotaper_dlygate_hv_03 A Y VDD VSS
MN0 n0 A VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.8u ng=1
MP0 n0 A VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.8u ng=1
MNY Y n0 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPY Y n0 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dlygate_hv_06: hold-fix delay gate, 0.6 ns class (typ). Y = A.
* Narrow minimum-length input inverter (Wn 0.4u / Wp 0.8u, L 0.45u), 1 narrow long-channel
* inverter(s) (Wn 0.4u / Wp 0.8u, L 1.2u), a narrow restoring inverter (L 0.45u), and a
* one-finger output inverter (Wn 1.1u / Wp 2.1u, L 0.45u).
.subckt dotaper_dlygate_hv_06 A Y VDD VSS
MN0 n0 A VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
MP0 n0 A VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.45u ng=1
MN1 n1 n0 VSS VSS sg13_hv_nmos m=1 w=0.4u l=1.2u ng=1
MP1 n1 n0 VDD VDD sg13_hv_pmos m=1 w=0.8u l=1.2u ng=1
MNR nr n1 VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
MPR nr n1 VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.45u ng=1
MNY Y nr VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPY Y nr VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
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
MN Y A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP Y A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_inv_hv_12: thick-oxide inverter, drive x12 (12 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_12 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=13.2u l=0.45u ng=12
MP Y A VDD VDD sg13_hv_pmos m=1 w=25.2u l=0.45u ng=12
.ends

* dotaper_inv_hv_16: thick-oxide inverter, drive x16 (16 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_16 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=17.6u l=0.45u ng=16
MP Y A VDD VDD sg13_hv_pmos m=1 w=33.6u l=0.45u ng=16
.ends

* dotaper_inv_hv_2: thick-oxide inverter, drive x2 (2 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_2 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MP Y A VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
.ends

* dotaper_inv_hv_3: thick-oxide inverter, drive x3 (3 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_3 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=3.3u l=0.45u ng=3
MP Y A VDD VDD sg13_hv_pmos m=1 w=6.3u l=0.45u ng=3
.ends

* dotaper_inv_hv_4: thick-oxide inverter, drive x4 (4 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_4 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=4.4u l=0.45u ng=4
MP Y A VDD VDD sg13_hv_pmos m=1 w=8.4u l=0.45u ng=4
.ends

* dotaper_inv_hv_6: thick-oxide inverter, drive x6 (6 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_6 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=6.6u l=0.45u ng=6
MP Y A VDD VDD sg13_hv_pmos m=1 w=12.6u l=0.45u ng=6
.ends

* dotaper_inv_hv_8: thick-oxide inverter, drive x8 (8 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u)
* Y = !A. Written from the circuit (not extracted).
.subckt dotaper_inv_hv_8 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos m=1 w=8.8u l=0.45u ng=8
MP Y A VDD VDD sg13_hv_pmos m=1 w=16.8u l=0.45u ng=8
.ends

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

* dotaper_lsdn_hv_4: level shifter down, Y = A; A at VDD (3.3 V), Y in the VDDL (1.2 V) domain, drive x4.
* Written from the circuit (not extracted). Thick oxide only; no pMOS at VDDL:
*   two VDD inverters A -> AB -> AA (Wn 1.1u / Wp 2.1u, L 0.45u, 1 finger);
*   all-nMOS output: MN3 (gate AB) pulls Y to VSS, MN4 (gate AA at VDD, drain VDDL) pulls Y up
*   to VDDL (4 finger(s) of 1.1u each).
.subckt dotaper_lsdn_hv_4 A Y VDDL VDD VSS
MN1 AB A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1 AB A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2 AA AB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP2 AA AB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN3 Y AB VSS VSS sg13_hv_nmos m=1 w=4.4u l=0.45u ng=4
MN4 VDDL AA Y VSS sg13_hv_nmos m=1 w=4.4u l=0.45u ng=4
.ends

* dotaper_lsup_hv_1: level shifter up, Y = A; A in the VDDL (1.2 V) domain, Y at VDD (3.3 V), drive x1.
* Written from the circuit (not extracted). Thick oxide only; VDDL drives one nMOS gate, no pMOS
* sits at VDDL. Cross-coupled pMOS latch X/XB with a single-ended input:
*   MN1 (gate A) pulls X low when A = 1; MN2 (gate VDDL, source A) pulls XB low when A = 0;
*   MP1 (gate XB) and MP2 (gate X): narrow long pMOS that MN1/MN2 overpower at 1.08 V gate drive;
*   MN5 (gate X) holds XB low while X is high: with VDDL off the cell powers up to Y = 0;
*   output inverter X -> Y (1 finger(s) of Wn 1.1u / Wp 2.1u, L 0.45u).
.subckt dotaper_lsup_hv_1 A Y VDDL VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=4.4u l=0.45u ng=4
MN2 XB VDDL A VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MN5 XB X VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1 X XB VDD VDD sg13_hv_pmos m=1 w=0.6u l=1.0u ng=1
MP2 XB X VDD VDD sg13_hv_pmos m=1 w=0.6u l=2.0u ng=1
MN3 Y X VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP3 Y X VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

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

* dotaper_mux2_hv: thick-oxide 2:1 multiplexer, Y = S ? A1 : A0 (S high selects A1, S low selects A0).
* Written from the circuit (not extracted). All devices 1 finger, Wn 1.1u / Wp 2.1u, L 0.45u.
* S inverter (SB), clocked inverter on A0 (enabled by S low), clocked inverter on A1
* (enabled by S high) driving YB, output inverter YB -> Y.
.subckt dotaper_mux2_hv A0 A1 S Y VDD VSS
MNS SB S VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPS SB S VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN0A N0 A0 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN0C YB SB N0 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP0A P0 A0 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP0C YB S P0 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN1C YB S N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MN1A N1 A1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1C YB SB P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MP1A P1 A1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNY Y YB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPY Y YB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_nand2_hv_1: thick-oxide 2-input NAND, drive x1. Y = !(A & B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nand2_hv_1 A B Y VDD VSS
MNA N1 A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB Y B N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA Y A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB Y B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_nand2_hv_2: thick-oxide 2-input NAND, drive x2 (two fingers per device). Y = !(A & B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nand2_hv_2 A B Y VDD VSS
MNA N1 A VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MNB Y B N1 VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPA Y A VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
MPB Y B VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
.ends

* dotaper_nand2b_hv_1: thick-oxide 2-input NAND with inverted input A_N, drive x1. Y = !(!A_N & B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nand2b_hv_1 A_N B Y VDD VSS
MNI AI A_N VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPI AI A_N VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNA N1 AI VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB Y B N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA Y AI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB Y B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_nand3_hv_1: thick-oxide 3-input NAND, drive x1. Y = !(A & B & C).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nand3_hv_1 A B C Y VDD VSS
MNA N1 A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB N2 B N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNC Y C N2 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA Y A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB Y B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPC Y C VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_nor2_hv_1: thick-oxide 2-input NOR, drive x1. Y = !(A | B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nor2_hv_1 A B Y VDD VSS
MNA Y A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB Y B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA P1 A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB Y B P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_nor2_hv_2: thick-oxide 2-input NOR, drive x2 (two fingers per device). Y = !(A | B).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nor2_hv_2 A B Y VDD VSS
MNA Y A VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MNB Y B VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPA P1 A VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
MPB Y B P1 VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
.ends

* dotaper_nor2b_hv_1: thick-oxide 2-input NOR with inverted input B_N, drive x1. Y = !(A | !B_N).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nor2b_hv_1 A B_N Y VDD VSS
MNI BI B_N VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPI BI B_N VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNA Y A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB Y BI VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA Y A P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB P1 BI VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_nor3_hv_1: thick-oxide 3-input NOR, drive x1. Y = !(A | B | C).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_nor3_hv_1 A B C Y VDD VSS
MNA Y A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB Y B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNC Y C VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA P1 A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB P2 B P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPC Y C P2 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_o21a_hv_1: thick-oxide OR-AND 2-1, drive x1: OAI21 (YB) and output inverter. X = (A1 | A2) & B1.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_o21a_hv_1 A1 A2 B1 X VDD VSS
MNA1 N1 A1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNA2 N1 A2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB1 YB B1 N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA1 P1 A1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPA2 YB A2 P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB1 YB B1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNX X YB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPX X YB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_o21ai_hv_1: thick-oxide OR-AND-invert 2-1, drive x1. Y = !((A1 | A2) & B1).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_o21ai_hv_1 A1 A2 B1 Y VDD VSS
MNA1 N1 A1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNA2 N1 A2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB1 Y B1 N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA1 Y A1 P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPA2 P1 A2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB1 Y B1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_o21ai_hv_2: thick-oxide OR-AND-invert 2-1, drive x2 (every device two fingers). Y = !((A1 | A2) & B1).
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_o21ai_hv_2 A1 A2 B1 Y VDD VSS
MNA1 N1 A1 VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MNA2 N1 A2 VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MNB1 Y B1 N1 VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPA1 Y A1 P1 VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
MPA2 P1 A2 VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
MPB1 Y B1 VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
.ends

* dotaper_or2_hv_1: thick-oxide 2-input OR, drive x1: NOR2 (NB) and output inverter. X = A | B.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_or2_hv_1 A B X VDD VSS
MNA NB A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB NB B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA NB A P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB P1 B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNX X NB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPX X NB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_or2_hv_2: thick-oxide 2-input OR, drive x2: NOR2 (NB) and a two-finger output inverter. X = A | B.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_or2_hv_2 A B X VDD VSS
MNA NB A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB NB B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA NB A P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB P1 B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNX X NB VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MPX X NB VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
.ends

* dotaper_or3_hv_1: thick-oxide 3-input OR, drive x1: NOR3 (NB) and output inverter. X = A | B | C.
* Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_or3_hv_1 A B C X VDD VSS
MNA NB A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB NB B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNC NB C VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA NB A P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB P1 B P2 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPC P2 C VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNX X NB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPX X NB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_tap_hv: well tap. N+ tie of the NWell to VDD, P+ tie of the substrate to VSS; no devices.
.subckt dotaper_tap_hv VDD VSS
.ends

* dotaper_tiehi_hv: constant 1. A diode-connected nMOS holds net G near VSS;
* the pMOS gated by G drives HI to VDD. No gate is tied to a rail.
.subckt dotaper_tiehi_hv HI VDD VSS
MN G G VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP HI G VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_tielo_hv: constant 0. A diode-connected pMOS holds net G near VDD;
* the nMOS gated by G pulls LO to VSS. No gate is tied to a rail.
.subckt dotaper_tielo_hv LO VDD VSS
MN LO G VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP G G VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_xnor2_hv_1: thick-oxide 2-input XNOR, drive x1: NAND2 (N = !(A & B)) and an OR-AND-invert
* Y = !((A | B) & N). Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_xnor2_hv_1 A B Y VDD VSS
MNNB N2 B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNNA N A N2 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPNA N A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPNB N B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNA Q A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB Q B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNN Y N Q VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA Y A P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB P1 B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPN Y N VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_xor2_hv_1: thick-oxide 2-input XOR, drive x1: NOR2 (N = !(A | B)) and an AND-OR-invert
* Y = !((A & B) | N). Written from the circuit (not extracted). Wn 1.1u / Wp 2.1u per finger, L 0.45u.
.subckt dotaper_xor2_hv_1 A B Y VDD VSS
MNNA N A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNNB N B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPNB P2 B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPNA N A P2 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MNA Y A N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNB N1 B VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNN Y N VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPA P1 A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPB P1 B VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MPN Y N P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends
