// flow/synth/equiv.tcl: yosys's SAT has no model of the fine-grained $_DFF_P_; both sides
// of the miter get the equivalent coarse $dff.
module \$_DFF_P_ (input C, input D, output Q);
  \$dff #(.WIDTH(1), .CLK_POLARITY(1'b1)) _TECHMAP_REPLACE_ (.CLK(C), .D(D), .Q(Q));
endmodule
