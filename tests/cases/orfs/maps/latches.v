// Map check for the ORFS platform: one transparent-high and one transparent-low latch and
// one OPENROAD_CLKGATE (flow/orfs/cells_latch.v, cells_clkgate.v).
module latches (input d, input g, input clk, input en, output reg qp, output reg qn, output gclk);
    always @* if (g) qp = d;
    always @* if (!g) qn = d;
    OPENROAD_CLKGATE cg (.CK(clk), .E(en), .GCK(gclk));
endmodule
