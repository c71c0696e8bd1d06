// STA case (char/stacheck.tcl): buffer, 2:1 mux with select and A1 tied low by a tie
// cell, delay cell, inverter x4, into 0.2 pF. Exercises positive-unate arcs, a tie cell
// and a long-channel delay stage.
module mixed (a, y);
  input a; output y;
  wire n0, n1, n2, lo;
  dotaper_tielo_hv ut (.LO(lo));
  dotaper_buf_hv_2 u0 (.A(a), .Y(n0));
  dotaper_mux2_hv u1 (.A0(n0), .A1(lo), .S(lo), .Y(n1));
  dotaper_dly_hv_1 u2 (.A(n1), .Y(n2));
  dotaper_inv_hv_4 u3 (.A(n2), .Y(y));
endmodule
