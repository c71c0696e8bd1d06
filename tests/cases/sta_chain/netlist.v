// STA case (char/stacheck.tcl): inverter taper x1 -> x2 (+ side load x1) -> x4 -> x16 -> 1 pF
module chain (a, y);
  input a; output y;
  wire n1, n2, n3, nx;
  dotaper_inv_hv_1 u1 (.A(a), .Y(n1));
  dotaper_inv_hv_2 u2 (.A(n1), .Y(n2));
  dotaper_inv_hv_1 ux (.A(n1), .Y(nx));
  dotaper_inv_hv_4 u3 (.A(n2), .Y(n3));
  dotaper_inv_hv_16 u4 (.A(n3), .Y(y));
endmodule
