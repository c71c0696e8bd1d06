# Dotaper cells: sizes and first measurements

Generated into build/docs/cells.md by make (flow/report.tcl) and compared with this committed copy
by `make test` (tests/reports.sh); `make docs/cells.md` copies it here; do not edit.

| cell | width um | height um | sites | area um2 |
|---|---|---|---|---|
| dotaper_a211oi_hv_1 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_a21o_hv_1 | 4.80 | 4.62 | 10 | 22.176 |
| dotaper_a21oi_hv_1 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_a21oi_hv_2 | 5.76 | 4.62 | 12 | 26.611 |
| dotaper_a22o_hv_1 | 5.28 | 4.62 | 11 | 24.394 |
| dotaper_a22oi_hv_1 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_a31oi_hv_1 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_and2_hv_1 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_and2_hv_2 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_and3_hv_1 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_and4_hv_1 | 4.80 | 4.62 | 10 | 22.176 |
| dotaper_antenna_hv | 1.92 | 4.62 | 4 | 8.870 |
| dotaper_buf_hv_1 | 2.40 | 4.62 | 5 | 11.088 |
| dotaper_buf_hv_16 | 18.24 | 4.62 | 38 | 84.269 |
| dotaper_buf_hv_2 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_buf_hv_4 | 5.76 | 4.62 | 12 | 26.611 |
| dotaper_buf_hv_8 | 10.08 | 4.62 | 21 | 46.570 |
| dotaper_clkbuf_hv_2 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_clkbuf_hv_4 | 4.80 | 4.62 | 10 | 22.176 |
| dotaper_clkbuf_hv_8 | 9.12 | 4.62 | 19 | 42.134 |
| dotaper_clkinv_hv_2 | 2.40 | 4.62 | 5 | 11.088 |
| dotaper_clkinv_hv_4 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_decap_hv_16 | 7.68 | 4.62 | 16 | 35.482 |
| dotaper_decap_hv_9 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_dfrbp_hv_1 | 23.52 | 4.62 | 49 | 108.662 |
| dotaper_dfrbp_hv_2 | 25.44 | 4.62 | 53 | 117.533 |
| dotaper_dfsrbp_hv_1 | 27.84 | 4.62 | 58 | 128.621 |
| dotaper_dlclkp_hv_1 | 19.20 | 4.62 | 40 | 88.704 |
| dotaper_dlhq_hv_1 | 15.84 | 4.62 | 33 | 73.181 |
| dotaper_dly_hv_1 | 6.24 | 4.62 | 13 | 28.829 |
| dotaper_dly_hv_2 | 7.20 | 4.62 | 15 | 33.264 |
| dotaper_dly_hv_3 | 11.04 | 4.62 | 23 | 51.005 |
| dotaper_dly_hv_4 | 12.00 | 4.62 | 25 | 55.440 |
| dotaper_dly_prog_hv | 28.80 | 4.62 | 60 | 133.056 |
| dotaper_dlygate_hv | 8.16 | 4.62 | 17 | 37.699 |
| dotaper_dlygate_hv_03 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_dlygate_hv_06 | 5.76 | 4.62 | 12 | 26.611 |
| dotaper_fill_hv_1 | 0.48 | 4.62 | 1 | 2.218 |
| dotaper_fill_hv_2 | 0.96 | 4.62 | 2 | 4.435 |
| dotaper_fill_hv_4 | 1.92 | 4.62 | 4 | 8.870 |
| dotaper_inv_hv_1 | 1.44 | 4.62 | 3 | 6.653 |
| dotaper_inv_hv_12 | 11.04 | 4.62 | 23 | 51.005 |
| dotaper_inv_hv_16 | 13.92 | 4.62 | 29 | 64.310 |
| dotaper_inv_hv_2 | 2.40 | 4.62 | 5 | 11.088 |
| dotaper_inv_hv_3 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_inv_hv_4 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_inv_hv_6 | 5.76 | 4.62 | 12 | 26.611 |
| dotaper_inv_hv_8 | 7.68 | 4.62 | 16 | 35.482 |
| dotaper_lsdn_hv_1 | 5.76 | 4.62 | 12 | 26.611 |
| dotaper_lsdn_hv_4 | 11.04 | 4.62 | 23 | 51.005 |
| dotaper_lsup_hv_1 | 9.60 | 4.62 | 20 | 44.352 |
| dotaper_lsup_hv_4 | 12.48 | 4.62 | 26 | 57.658 |
| dotaper_mux2_hv | 5.76 | 4.62 | 12 | 26.611 |
| dotaper_mux2_hv_2 | 6.72 | 4.62 | 14 | 31.046 |
| dotaper_nand2_hv_1 | 2.40 | 4.62 | 5 | 11.088 |
| dotaper_nand2_hv_2 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_nand2_hv_4 | 7.68 | 4.62 | 16 | 35.482 |
| dotaper_nand2b_hv_1 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_nand3_hv_1 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_nand4_hv_1 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_nor2_hv_1 | 2.40 | 4.62 | 5 | 11.088 |
| dotaper_nor2_hv_2 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_nor2_hv_4 | 7.68 | 4.62 | 16 | 35.482 |
| dotaper_nor2b_hv_1 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_nor3_hv_1 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_nor4_hv_1 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_o211ai_hv_1 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_o21a_hv_1 | 4.80 | 4.62 | 10 | 22.176 |
| dotaper_o21ai_hv_1 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_o21ai_hv_2 | 5.76 | 4.62 | 12 | 26.611 |
| dotaper_o22ai_hv_1 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_o31ai_hv_1 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_or2_hv_1 | 3.36 | 4.62 | 7 | 15.523 |
| dotaper_or2_hv_2 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_or3_hv_1 | 4.32 | 4.62 | 9 | 19.958 |
| dotaper_or4_hv_1 | 4.80 | 4.62 | 10 | 22.176 |
| dotaper_tap_hv | 0.96 | 4.62 | 2 | 4.435 |
| dotaper_tiehi_hv | 1.44 | 4.62 | 3 | 6.653 |
| dotaper_tielo_hv | 1.44 | 4.62 | 3 | 6.653 |
| dotaper_xnor2_hv_1 | 5.28 | 4.62 | 11 | 24.394 |
| dotaper_xor2_hv_1 | 5.28 | 4.62 | 11 | 24.394 |

## FO4 delay of dotaper_inv_hv_1 after extraction (Magic C-parasitics)

Bench (flow/fo4.tcl): 100 ps ramp -> dotaper_inv_hv_1 (shaping, loaded by four) -> DUT -> four dotaper_inv_hv_1, each loaded by four; 50 %-50 %.

| corner | model | VDD | T C | tpHL ps | tpLH ps | mean ps |
|---|---|---|---|---|---|---|
| typ | mos_tt | 3.3 | 25 | 150.6 | 175.1 | 162.9 |
| slow | mos_ss | 3.0 | 125 | 229.4 | 252.8 | 241.1 |
