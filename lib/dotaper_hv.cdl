* dotaper_hv.cdl: Dotaper cell schematics (cells/*/*.cdl, concatenated by char/char.mk)

* dotaper_buf_hv_1: thick-oxide buffer, drive x1. X = A. Stage 1: 1 finger(s), stage 2: 1 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_1 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1 X A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_buf_hv_16: thick-oxide buffer, drive x16. X = A. Stage 1: 4 finger(s), stage 2: 16 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_16 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=4.4u l=0.45u ng=4
MP1 X A VDD VDD sg13_hv_pmos m=1 w=8.4u l=0.45u ng=4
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

* dotaper_buf_hv_4: thick-oxide buffer, drive x4. X = A. Stage 1: 1 finger(s), stage 2: 4 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_4 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1 X A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=4.4u l=0.45u ng=4
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=8.4u l=0.45u ng=4
.ends

* dotaper_buf_hv_8: thick-oxide buffer, drive x8. X = A. Stage 1: 2 finger(s), stage 2: 8 finger(s)
* of Wn 1.1u / Wp 2.1u, L 0.45u (taper from the picker's fit, see the datasheet).
.subckt dotaper_buf_hv_8 A Y VDD VSS
MN1 X A VSS VSS sg13_hv_nmos m=1 w=2.2u l=0.45u ng=2
MP1 X A VDD VDD sg13_hv_pmos m=1 w=4.2u l=0.45u ng=2
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=8.8u l=0.45u ng=8
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=16.8u l=0.45u ng=8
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

* dotaper_dly_hv_1: delay element of 1 stage(s). Each stage: a long-channel inverter (L 2.0u)
* followed by a restoring inverter (L 0.45u); Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dly_hv_1 A Y VDD VSS
MN1a s1a A VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP1a s1a A VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN1b Y s1a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1b Y s1a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dly_hv_2: delay element of 2 stage(s). Each stage: a long-channel inverter (L 2.0u)
* followed by a restoring inverter (L 0.45u); Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dly_hv_2 A Y VDD VSS
MN1a s1a A VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP1a s1a A VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN1b s1b s1a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1b s1b s1a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2a s2a s1b VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP2a s2a s1b VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN2b Y s2a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP2b Y s2a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dly_hv_3: delay element of 3 stage(s). Each stage: a long-channel inverter (L 2.0u)
* followed by a restoring inverter (L 0.45u); Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dly_hv_3 A Y VDD VSS
MN1a s1a A VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP1a s1a A VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN1b s1b s1a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1b s1b s1a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2a s2a s1b VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP2a s2a s1b VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN2b s2b s2a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP2b s2b s2a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN3a s3a s2b VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP3a s3a s2b VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN3b Y s3a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP3b Y s3a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
.ends

* dotaper_dly_hv_4: delay element of 4 stage(s). Each stage: a long-channel inverter (L 2.0u)
* followed by a restoring inverter (L 0.45u); Wn 1.1u / Wp 2.1u. Y = A.
.subckt dotaper_dly_hv_4 A Y VDD VSS
MN1a s1a A VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP1a s1a A VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN1b s1b s1a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP1b s1b s1a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN2a s2a s1b VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP2a s2a s1b VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN2b s2b s2a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP2b s2b s2a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN3a s3a s2b VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP3a s3a s2b VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN3b s3b s3a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP3b s3b s3a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
MN4a s4a s3b VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MP4a s4a s3b VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MN4b Y s4a VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MP4b Y s4a VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.45u ng=1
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
