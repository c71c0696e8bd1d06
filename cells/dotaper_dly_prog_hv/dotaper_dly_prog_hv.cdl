* dotaper_dly_prog_hv: 2-bit programmable delay, Y = A delayed by code {S1,S0} (S1 the MSB).
* Written from the circuit (not extracted). Tapped delay line into a 4:1 mux tree:
*   three delay stages in series (each as dotaper_dly_hv_1: long-channel inverter L 2.0u,
*   restoring inverter Ln 0.45u / Lp 0.40u) give taps T0 = A, T1, T2, T3;
*   level 0: two 2:1 muxes on S0 (M0 = S0 ? T1 : A, M1 = S0 ? T3 : T2);
*   level 1: one 2:1 mux on S1 (Y = S1 ? M1 : M0). Each mux as dotaper_mux2_hv:
*   S inverter, two clocked inverters into YB, output inverter. Wn 1.1u / Wp 2.1u, 1 finger.
.subckt dotaper_dly_prog_hv A S1 S0 Y VDD VSS
* delay stage 1: A -> T1
MND1a D1S A VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MPD1a D1S A VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MND1b T1 D1S VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPD1b T1 D1S VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* delay stage 2: T1 -> T2
MND2a D2S T1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MPD2a D2S T1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MND2b T2 D2S VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPD2b T2 D2S VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* delay stage 3: T2 -> T3
MND3a D3S T2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=2.0u ng=1
MPD3a D3S T2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=2.0u ng=1
MND3b T3 D3S VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPD3b T3 D3S VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* mux M0: M0 = S0 ? T1 : A
MNM0S M0SB S0 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM0S M0SB S0 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNM00A M0N0 A VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM00C M0YB M0SB M0N0 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM00A M0P0 A VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPM00C M0YB S0 M0P0 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNM01C M0YB S0 M0N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM01A M0N1 T1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM01C M0YB M0SB M0P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPM01A M0P1 T1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNM0Y M0 M0YB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM0Y M0 M0YB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* mux M1: M1 = S0 ? T3 : T2
MNM1S M1SB S0 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM1S M1SB S0 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNM10A M1N0 T2 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM10C M1YB M1SB M1N0 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM10A M1P0 T2 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPM10C M1YB S0 M1P0 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNM11C M1YB S0 M1N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM11A M1N1 T3 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM11C M1YB M1SB M1P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPM11A M1P1 T3 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNM1Y M1 M1YB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM1Y M1 M1YB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
* mux M2: Y = S1 ? M1 : M0
MNM2S M2SB S1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM2S M2SB S1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNM20A M2N0 M0 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM20C M2YB M2SB M2N0 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM20A M2P0 M0 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPM20C M2YB S1 M2P0 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNM21C M2YB S1 M2N1 VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MNM21A M2N1 M1 VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM21C M2YB M2SB M2P1 VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MPM21A M2P1 M1 VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
MNM2Y Y M2YB VSS VSS sg13_hv_nmos m=1 w=1.1u l=0.45u ng=1
MPM2Y Y M2YB VDD VDD sg13_hv_pmos m=1 w=2.1u l=0.40u ng=1
.ends
