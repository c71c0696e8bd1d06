// Pin lists of the sequential cells another branch is adding (issue 14), used by the map
// check only while the Liberty does not have them yet.
(* blackbox *) module dotaper_dlhq_hv_1 (input D, input GATE, output Q); endmodule
(* blackbox *) module dotaper_dlclkp_hv_1 (input CLK, input GATE, output GCLK); endmodule
