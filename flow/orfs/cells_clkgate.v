// Dotaper ORFS platform: clock-gate map for OPENROAD_CLKGATE. The integrated clock gate is
// dotaper_dlclkp_hv_1 (CLK, GATE, GCLK). As in ORFS's own platforms, a design opts in with
// VERILOG_DEFINES += -DOPENROAD_CLKGATE; otherwise the gate is a wire.
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
`ifdef OPENROAD_CLKGATE
  dotaper_dlclkp_hv_1 latch (.CLK(CK), .GATE(E), .GCLK(GCK));
`else
  assign GCK = CK;
`endif
endmodule
