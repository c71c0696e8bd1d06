// techmap baseline for flow/synth/map.tcl (MODE=mux): the yosys gates left by
// `abc -g AND,OR,XOR,MUX` onto the Dotaper 2:1 multiplexer, inverter and buffer
// (constants become tie cells through hilomap). $_MUX_: Y = S ? B : A.
module \$_MUX_ (input A, input B, input S, output Y);
  dotaper_mux2_hv _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .Y(Y));
endmodule
module \$_AND_ (input A, input B, output Y);
  dotaper_mux2_hv _TECHMAP_REPLACE_ (.A0(1'b0), .A1(B), .S(A), .Y(Y));
endmodule
module \$_OR_ (input A, input B, output Y);
  dotaper_mux2_hv _TECHMAP_REPLACE_ (.A0(B), .A1(1'b1), .S(A), .Y(Y));
endmodule
module \$_XOR_ (input A, input B, output Y);
  wire nb;
  dotaper_inv_hv_1 inv (.A(B), .Y(nb));
  dotaper_mux2_hv _TECHMAP_REPLACE_ (.A0(B), .A1(nb), .S(A), .Y(Y));
endmodule
module \$_NOT_ (input A, output Y);
  dotaper_inv_hv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
module \$_BUF_ (input A, output Y);
  dotaper_buf_hv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
