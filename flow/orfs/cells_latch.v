// Dotaper ORFS platform: yosys latch map. Transparent-high latch dotaper_dlhq_hv_1 (D, GATE, Q);
// the active-low latch is the same cell behind an inverter on its gate.
// config.mk sets LATCH_MAP_FILE only when dotaper_dlhq_hv_1 is in the Liberty.
module \$_DLATCH_P_ (input E, input D, output Q);
    dotaper_dlhq_hv_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module \$_DLATCH_N_ (input E, input D, output Q);
    wire en;
    dotaper_inv_hv_1 inv (.A(E), .Y(en));
    dotaper_dlhq_hv_1 _TECHMAP_REPLACE_ (.D(D), .GATE(en), .Q(Q));
endmodule
