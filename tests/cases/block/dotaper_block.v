// dotaper_block: programmable clock delay and distribution block (3.3 V, thick oxide).
// Structural netlist of Dotaper library cells only (no synthesis).
//
//  clk_in -> buf_hv_1 -> tapped delay line dly_hv_1 .. dly_hv_4
//         taps t0 (no delay), t1, t3, t4 selected by sel1:sel0 with a mux2 tree
//  -> polarity mux (S tied high by tiehi_hv: true polarity; A0 is the inverted clock)
//  -> bypass mux (S tied low by tielo_hv: delayed clock, A1 would bypass the line)
//  -> clock root "ck" feeding three tapered drivers to the output pins
//       clk_out0: buf_hv_2 -> buf_hv_4 -> buf_hv_8 -> buf_hv_16
//       clk_out1: inv_hv_3 -> inv_hv_6 -> inv_hv_12 -> inv_hv_16 (even: true polarity)
//       clk_out2: inv_hv_2 -> inv_hv_4 -> inv_hv_8 -> inv_hv_16 (even: true polarity)
//       clk_out3: clkbuf_hv_2 -> clkbuf_hv_4 -> clkbuf_hv_8 -> clkinv_hv_2 -> clkinv_hv_4
//  data_in -> dlygate_hv_03 -> dly_prog_hv (code sel1:sel0) -> dlygate_hv_06 -> dlygate_hv
//         -> data_out (hold-fix path with a programmable trim)
//  sel0, sel1, data_in -> status: a mode/status decoder through every combinational gate
//  status -> seq_out: every sequential cell (issue 14): a clock gate (enable sel0) on the
//         buffered clock t0, two flip-flops (clear sel1), a transparent-high latch on t0
//  supply domains (issue 15): clk_in, sel0, sel1 and data_in come from the 1.2 V VDDL domain and
//         enter through level shifters up (lsup_hv_4: clk_in, sel0; lsup_hv_1: sel1, data_in);
//         data_out and status return to the VDDL domain through level shifters down (lsdn_hv_1,
//         lsdn_hv_4). VDDL is the block's second supply pin (flow/block/pnr.tcl); every other
//         net is at VDD (3.3 V). Inside the block, clk_in/sel0/sel1/data_in are the VDD nets
//         clk_h/sel0_h/sel1_h/data_h; data_o/status_o drive the shifters down.
module dotaper_block (clk_in, sel0, sel1, data_in, clk_out0, clk_out1, clk_out2, clk_out3, data_out, status, seq_out);
  input  clk_in, sel0, sel1, data_in;
  output clk_out0, clk_out1, clk_out2, clk_out3, data_out, status, seq_out;
  wire gck, q1n, q2, q3, q4;
  wire t0, t1, t2, t3, t4, m_a, m_b, m_sel, ck_n, m_pol, ck, hi, lo;
  wire b2, b4, b8, i3, i6, i12, j2, j4, j8, d1, d2, d3;
  wire n1, n2, n3, n4, a1, o1, n5, n6, x1, x2, x3, x4, x5, x6, x7, x8;
  wire x9, y1, y2, y3, y4, y5, c2, c4, c8, c9;
  wire z1, z2, z3, z4, z5, z6, z7, z8, z9, z10, z11, z12, z13;
  wire clk_h, sel0_h, sel1_h, data_h, data_o, status_o;

  // level shifters: VDDL-domain inputs up to VDD, outputs down to VDDL
  dotaper_lsup_hv_4  u_lsu_clk  (.A(clk_in),  .Y(clk_h));
  dotaper_lsup_hv_4  u_lsu_sel0 (.A(sel0),    .Y(sel0_h));
  dotaper_lsup_hv_1  u_lsu_sel1 (.A(sel1),    .Y(sel1_h));
  dotaper_lsup_hv_1  u_lsu_data (.A(data_in), .Y(data_h));
  // antenna diode (issue 44) on data_h, the shifted data input that runs to the hold-fix path and
  // the decoder; the decap cells enter as fillers (flow/block/pnr.tcl)
  dotaper_antenna_hv u_ant  (.A(data_h));
  dotaper_lsdn_hv_1  u_lsd_data (.A(data_o),  .Y(data_out));
  dotaper_lsdn_hv_4  u_lsd_stat (.A(status_o), .Y(status));

  // input buffer and tapped delay line
  dotaper_buf_hv_1   u_ibuf (.A(clk_h), .Y(t0));
  dotaper_dly_hv_1   u_dly1 (.A(t0), .Y(t1));
  dotaper_dly_hv_2   u_dly2 (.A(t1), .Y(t2));
  dotaper_dly_hv_3   u_dly3 (.A(t2), .Y(t3));
  dotaper_dly_hv_4   u_dly4 (.A(t3), .Y(t4));
  // tap select: sel1:sel0 = 00 t0, 01 t1, 10 t3, 11 t4
  dotaper_mux2_hv    u_mxa  (.A0(t0),  .A1(t1),  .S(sel0_h), .Y(m_a));
  dotaper_mux2_hv    u_mxb  (.A0(t3),  .A1(t4),  .S(sel0_h), .Y(m_b));
  dotaper_mux2_hv    u_mxs  (.A0(m_a), .A1(m_b), .S(sel1_h), .Y(m_sel));
  // polarity (tied to true) and bypass (tied to delayed)
  dotaper_tiehi_hv   u_hi   (.HI(hi));
  dotaper_tielo_hv   u_lo   (.LO(lo));
  dotaper_inv_hv_1   u_pinv (.A(m_sel), .Y(ck_n));
  dotaper_mux2_hv    u_mxp  (.A0(ck_n), .A1(m_sel), .S(hi), .Y(m_pol));
  dotaper_mux2_hv    u_mxby (.A0(m_pol), .A1(t0), .S(lo), .Y(ck));
  // clk_out0: buffer chain
  dotaper_buf_hv_2   u_b2   (.A(ck), .Y(b2));
  dotaper_buf_hv_4   u_b4   (.A(b2), .Y(b4));
  dotaper_buf_hv_8   u_b8   (.A(b4), .Y(b8));
  dotaper_buf_hv_16  u_b16  (.A(b8), .Y(clk_out0));
  // clk_out1: four tapered inverters
  dotaper_inv_hv_3   u_i3   (.A(ck),  .Y(i3));
  dotaper_inv_hv_6   u_i6   (.A(i3),  .Y(i6));
  dotaper_inv_hv_12  u_i12  (.A(i6),  .Y(i12));
  dotaper_inv_hv_16  u_i16  (.A(i12), .Y(clk_out1));
  // clk_out2: four tapered inverters
  dotaper_inv_hv_2   u_j2   (.A(ck),  .Y(j2));
  dotaper_inv_hv_4   u_j4   (.A(j2),  .Y(j4));
  dotaper_inv_hv_8   u_j8   (.A(j4),  .Y(j8));
  dotaper_inv_hv_16  u_j16  (.A(j8),  .Y(clk_out2));
  // hold-fix path
  dotaper_dlygate_hv_03 u_hf1 (.A(data_h), .Y(d1));
  dotaper_dly_prog_hv u_hft (.A(d1), .S1(sel1_h), .S0(sel0_h), .Y(d2));
  dotaper_dlygate_hv_06 u_hf3 (.A(d2), .Y(d3));
  dotaper_dlygate_hv u_hf2  (.A(d3), .Y(data_o));
  // status decoder: every combinational gate of the library once
  dotaper_nand2_hv_1  u_s1  (.A(sel0_h), .B(sel1_h), .Y(n1));
  dotaper_nor2_hv_1   u_s2  (.A(sel0_h), .B(sel1_h), .Y(n2));
  dotaper_nand2_hv_2  u_s3  (.A(n1), .B(data_h), .Y(n3));
  dotaper_nor2_hv_2   u_s4  (.A(n2), .B(data_h), .Y(n4));
  dotaper_and2_hv_1   u_s5  (.A(n3), .B(n4), .X(a1));
  dotaper_or2_hv_1    u_s6  (.A(n3), .B(n4), .X(o1));
  dotaper_nand3_hv_1  u_s7  (.A(a1), .B(o1), .C(sel0_h), .Y(n5));
  dotaper_nor3_hv_1   u_s8  (.A(a1), .B(o1), .C(sel1_h), .Y(n6));
  dotaper_a21oi_hv_1  u_s9  (.A1(n5), .A2(n6), .B1(data_h), .Y(x1));
  dotaper_o21ai_hv_1  u_s10 (.A1(n5), .A2(n6), .B1(sel0_h), .Y(x2));
  dotaper_nand2b_hv_1 u_s11 (.A_N(x1), .B(x2), .Y(x3));
  dotaper_nor2b_hv_1  u_s12 (.A(x1), .B_N(x2), .Y(x4));
  dotaper_and3_hv_1   u_s13 (.A(x3), .B(x4), .C(n1), .X(x5));
  dotaper_or3_hv_1    u_s14 (.A(x3), .B(x4), .C(n2), .X(x6));
  dotaper_a22oi_hv_1  u_s15 (.A1(x5), .A2(x6), .B1(x3), .B2(x4), .Y(x7));
  dotaper_a21o_hv_1   u_s16 (.A1(x7), .A2(x5), .B1(x6), .X(x8));
  dotaper_o21a_hv_1   u_s17 (.A1(x8), .A2(x7), .B1(x6), .X(x9));
  // issue 14 additions: parity, x2 drives
  dotaper_xor2_hv_1   u_s18 (.A(x9), .B(x8), .Y(y1));
  dotaper_xnor2_hv_1  u_s19 (.A(y1), .B(x5), .Y(y2));
  dotaper_and2_hv_2   u_s20 (.A(y1), .B(y2), .X(y3));
  dotaper_or2_hv_2    u_s21 (.A(y1), .B(y2), .X(y4));
  dotaper_a21oi_hv_2  u_s22 (.A1(y3), .A2(y4), .B1(x9), .Y(y5));
  dotaper_nand4_hv_1  u_s24 (.A(y1), .B(y2), .C(y3), .D(y4), .Y(z1));
  dotaper_nor4_hv_1   u_s25 (.A(y1), .B(y2), .C(y3), .D(y5), .Y(z2));
  dotaper_and4_hv_1   u_s26 (.A(z1), .B(z2), .C(x5), .D(x6), .X(z3));
  dotaper_or4_hv_1    u_s27 (.A(z1), .B(z2), .C(x7), .D(x8), .X(z4));
  dotaper_a22o_hv_1   u_s28 (.A1(z3), .A2(z4), .B1(z1), .B2(z2), .X(z5));
  dotaper_o22ai_hv_1  u_s29 (.A1(z3), .A2(z4), .B1(z1), .B2(z2), .Y(z6));
  dotaper_a31oi_hv_1  u_s30 (.A1(z5), .A2(z6), .A3(z3), .B1(z4), .Y(z7));
  dotaper_o31ai_hv_1  u_s31 (.A1(z5), .A2(z6), .A3(z3), .B1(z4), .Y(z8));
  dotaper_a211oi_hv_1 u_s32 (.A1(z7), .A2(z8), .B1(z5), .C1(z6), .Y(z9));
  dotaper_o211ai_hv_1 u_s33 (.A1(z7), .A2(z8), .B1(z5), .C1(z6), .Y(z10));
  dotaper_nand2_hv_4  u_s34 (.A(z9), .B(z10), .Y(z11));
  dotaper_nor2_hv_4   u_s35 (.A(z9), .B(z10), .Y(z12));
  dotaper_mux2_hv_2   u_s36 (.A0(z11), .A1(z12), .S(z7), .Y(z13));
  dotaper_o21ai_hv_2  u_s23 (.A1(y3), .A2(y4), .B1(z13), .Y(status_o));
  // clk_out3: the balanced clock cells (CTS buffers, then two clock inverters: true polarity)
  dotaper_clkbuf_hv_2 u_c2  (.A(ck), .Y(c2));
  dotaper_clkbuf_hv_4 u_c4  (.A(c2), .Y(c4));
  dotaper_clkbuf_hv_8 u_c8  (.A(c4), .Y(c8));
  dotaper_clkinv_hv_2 u_ci2 (.A(c8), .Y(c9));
  dotaper_clkinv_hv_4 u_ci4 (.A(c9), .Y(clk_out3));
  // status register: clock gate, flip-flops, latch
  dotaper_dlclkp_hv_1 u_cg  (.CLK(t0), .GATE(sel0_h), .GCLK(gck));
  dotaper_dfrbp_hv_1  u_r1  (.CLK(gck), .D(status_o), .RESET_B(sel1_h), .Q(), .Q_N(q1n));
  dotaper_dfrbp_hv_1  u_r2  (.CLK(t0), .D(q1n), .RESET_B(sel1_h), .Q(q2), .Q_N());
  dotaper_dfsrbp_hv_1 u_r3  (.CLK(t0), .D(q2), .RESET_B(sel1_h), .SET_B(sel0_h), .Q(q3), .Q_N());
  dotaper_dfrbp_hv_2  u_r4  (.CLK(t0), .D(q3), .RESET_B(sel1_h), .Q(q4), .Q_N());
  dotaper_dlhq_hv_1   u_l1  (.D(q4), .GATE(t0), .Q(seq_out));
endmodule
