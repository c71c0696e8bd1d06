* dotaper seq char dotaper_dfrbp_hv_1 typ
.lib cornerMOShv.lib mos_tt
.temp 25
.option noinit
.include /tmp/sb/dotaper_dfrbp_hv_1/reduced.spice
VDa0l0 vd_a0l0 0 3.3
VICLK_a0l0 inCLK_a0l0 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a0l0 inD_a0l0 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a0l0 inRESET_B_a0l0 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a0l0 oQ_a0l0 0 0.001p
CQ_N_a0l0 oQ_N_a0l0 0 0.001p
Xa0l0 inCLK_a0l0 inD_a0l0 inRESET_B_a0l0 oQ_a0l0 oQ_N_a0l0 vd_a0l0 0 dotaper_dfrbp_hv_1
VDa0l1 vd_a0l1 0 3.3
VICLK_a0l1 inCLK_a0l1 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a0l1 inD_a0l1 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a0l1 inRESET_B_a0l1 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a0l1 oQ_a0l1 0 0.008p
CQ_N_a0l1 oQ_N_a0l1 0 0.001p
Xa0l1 inCLK_a0l1 inD_a0l1 inRESET_B_a0l1 oQ_a0l1 oQ_N_a0l1 vd_a0l1 0 dotaper_dfrbp_hv_1
VDa0l2 vd_a0l2 0 3.3
VICLK_a0l2 inCLK_a0l2 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a0l2 inD_a0l2 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a0l2 inRESET_B_a0l2 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a0l2 oQ_a0l2 0 0.02p
CQ_N_a0l2 oQ_N_a0l2 0 0.001p
Xa0l2 inCLK_a0l2 inD_a0l2 inRESET_B_a0l2 oQ_a0l2 oQ_N_a0l2 vd_a0l2 0 dotaper_dfrbp_hv_1
VDa0l3 vd_a0l3 0 3.3
VICLK_a0l3 inCLK_a0l3 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a0l3 inD_a0l3 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a0l3 inRESET_B_a0l3 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a0l3 oQ_a0l3 0 0.04p
CQ_N_a0l3 oQ_N_a0l3 0 0.001p
Xa0l3 inCLK_a0l3 inD_a0l3 inRESET_B_a0l3 oQ_a0l3 oQ_N_a0l3 vd_a0l3 0 dotaper_dfrbp_hv_1
VDa0l4 vd_a0l4 0 3.3
VICLK_a0l4 inCLK_a0l4 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a0l4 inD_a0l4 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a0l4 inRESET_B_a0l4 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a0l4 oQ_a0l4 0 0.07p
CQ_N_a0l4 oQ_N_a0l4 0 0.001p
Xa0l4 inCLK_a0l4 inD_a0l4 inRESET_B_a0l4 oQ_a0l4 oQ_N_a0l4 vd_a0l4 0 dotaper_dfrbp_hv_1
VDa0l5 vd_a0l5 0 3.3
VICLK_a0l5 inCLK_a0l5 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a0l5 inD_a0l5 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a0l5 inRESET_B_a0l5 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a0l5 oQ_a0l5 0 0.11p
CQ_N_a0l5 oQ_N_a0l5 0 0.001p
Xa0l5 inCLK_a0l5 inD_a0l5 inRESET_B_a0l5 oQ_a0l5 oQ_N_a0l5 vd_a0l5 0 dotaper_dfrbp_hv_1
VDa0l6 vd_a0l6 0 3.3
VICLK_a0l6 inCLK_a0l6 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a0l6 inD_a0l6 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a0l6 inRESET_B_a0l6 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a0l6 oQ_a0l6 0 0.16p
CQ_N_a0l6 oQ_N_a0l6 0 0.001p
Xa0l6 inCLK_a0l6 inD_a0l6 inRESET_B_a0l6 oQ_a0l6 oQ_N_a0l6 vd_a0l6 0 dotaper_dfrbp_hv_1
VDa1l0 vd_a1l0 0 3.3
VICLK_a1l0 inCLK_a1l0 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a1l0 inD_a1l0 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a1l0 inRESET_B_a1l0 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a1l0 oQ_a1l0 0 0.001p
CQ_N_a1l0 oQ_N_a1l0 0 0.001p
Xa1l0 inCLK_a1l0 inD_a1l0 inRESET_B_a1l0 oQ_a1l0 oQ_N_a1l0 vd_a1l0 0 dotaper_dfrbp_hv_1
VDa1l1 vd_a1l1 0 3.3
VICLK_a1l1 inCLK_a1l1 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a1l1 inD_a1l1 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a1l1 inRESET_B_a1l1 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a1l1 oQ_a1l1 0 0.001p
CQ_N_a1l1 oQ_N_a1l1 0 0.008p
Xa1l1 inCLK_a1l1 inD_a1l1 inRESET_B_a1l1 oQ_a1l1 oQ_N_a1l1 vd_a1l1 0 dotaper_dfrbp_hv_1
VDa1l2 vd_a1l2 0 3.3
VICLK_a1l2 inCLK_a1l2 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a1l2 inD_a1l2 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a1l2 inRESET_B_a1l2 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a1l2 oQ_a1l2 0 0.001p
CQ_N_a1l2 oQ_N_a1l2 0 0.02p
Xa1l2 inCLK_a1l2 inD_a1l2 inRESET_B_a1l2 oQ_a1l2 oQ_N_a1l2 vd_a1l2 0 dotaper_dfrbp_hv_1
VDa1l3 vd_a1l3 0 3.3
VICLK_a1l3 inCLK_a1l3 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a1l3 inD_a1l3 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a1l3 inRESET_B_a1l3 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a1l3 oQ_a1l3 0 0.001p
CQ_N_a1l3 oQ_N_a1l3 0 0.04p
Xa1l3 inCLK_a1l3 inD_a1l3 inRESET_B_a1l3 oQ_a1l3 oQ_N_a1l3 vd_a1l3 0 dotaper_dfrbp_hv_1
VDa1l4 vd_a1l4 0 3.3
VICLK_a1l4 inCLK_a1l4 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a1l4 inD_a1l4 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a1l4 inRESET_B_a1l4 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a1l4 oQ_a1l4 0 0.001p
CQ_N_a1l4 oQ_N_a1l4 0 0.07p
Xa1l4 inCLK_a1l4 inD_a1l4 inRESET_B_a1l4 oQ_a1l4 oQ_N_a1l4 vd_a1l4 0 dotaper_dfrbp_hv_1
VDa1l5 vd_a1l5 0 3.3
VICLK_a1l5 inCLK_a1l5 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a1l5 inD_a1l5 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a1l5 inRESET_B_a1l5 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a1l5 oQ_a1l5 0 0.001p
CQ_N_a1l5 oQ_N_a1l5 0 0.11p
Xa1l5 inCLK_a1l5 inD_a1l5 inRESET_B_a1l5 oQ_a1l5 oQ_N_a1l5 vd_a1l5 0 dotaper_dfrbp_hv_1
VDa1l6 vd_a1l6 0 3.3
VICLK_a1l6 inCLK_a1l6 0 PWL(0 0.0 3.9833n 0.0 4.0167n 3.3 19.9833n 3.3 20.0167n 0.0 35.9833n 0.0 36.0167n 3.3)
VID_a1l6 inD_a1l6 0 PWL(0 3.3 11.8750n 3.3 12.1250n 0.0 43.8750n 0.0 44.1250n 3.3)
VIRESET_B_a1l6 inRESET_B_a1l6 0 PWL(0 0.0 0.8750n 0.0 1.1250n 3.3)
CQ_a1l6 oQ_a1l6 0 0.001p
CQ_N_a1l6 oQ_N_a1l6 0 0.16p
Xa1l6 inCLK_a1l6 inD_a1l6 inRESET_B_a1l6 oQ_a1l6 oQ_N_a1l6 vd_a1l6 0 dotaper_dfrbp_hv_1
VDa2l0 vd_a2l0 0 3.3
VICLK_a2l0 inCLK_a2l0 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a2l0 inD_a2l0 0 PWL(0 3.3)
VIRESET_B_a2l0 inRESET_B_a2l0 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a2l0 oQ_a2l0 0 0.001p
CQ_N_a2l0 oQ_N_a2l0 0 0.001p
Xa2l0 inCLK_a2l0 inD_a2l0 inRESET_B_a2l0 oQ_a2l0 oQ_N_a2l0 vd_a2l0 0 dotaper_dfrbp_hv_1
VDa2l1 vd_a2l1 0 3.3
VICLK_a2l1 inCLK_a2l1 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a2l1 inD_a2l1 0 PWL(0 3.3)
VIRESET_B_a2l1 inRESET_B_a2l1 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a2l1 oQ_a2l1 0 0.008p
CQ_N_a2l1 oQ_N_a2l1 0 0.001p
Xa2l1 inCLK_a2l1 inD_a2l1 inRESET_B_a2l1 oQ_a2l1 oQ_N_a2l1 vd_a2l1 0 dotaper_dfrbp_hv_1
VDa2l2 vd_a2l2 0 3.3
VICLK_a2l2 inCLK_a2l2 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a2l2 inD_a2l2 0 PWL(0 3.3)
VIRESET_B_a2l2 inRESET_B_a2l2 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a2l2 oQ_a2l2 0 0.02p
CQ_N_a2l2 oQ_N_a2l2 0 0.001p
Xa2l2 inCLK_a2l2 inD_a2l2 inRESET_B_a2l2 oQ_a2l2 oQ_N_a2l2 vd_a2l2 0 dotaper_dfrbp_hv_1
VDa2l3 vd_a2l3 0 3.3
VICLK_a2l3 inCLK_a2l3 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a2l3 inD_a2l3 0 PWL(0 3.3)
VIRESET_B_a2l3 inRESET_B_a2l3 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a2l3 oQ_a2l3 0 0.04p
CQ_N_a2l3 oQ_N_a2l3 0 0.001p
Xa2l3 inCLK_a2l3 inD_a2l3 inRESET_B_a2l3 oQ_a2l3 oQ_N_a2l3 vd_a2l3 0 dotaper_dfrbp_hv_1
VDa2l4 vd_a2l4 0 3.3
VICLK_a2l4 inCLK_a2l4 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a2l4 inD_a2l4 0 PWL(0 3.3)
VIRESET_B_a2l4 inRESET_B_a2l4 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a2l4 oQ_a2l4 0 0.07p
CQ_N_a2l4 oQ_N_a2l4 0 0.001p
Xa2l4 inCLK_a2l4 inD_a2l4 inRESET_B_a2l4 oQ_a2l4 oQ_N_a2l4 vd_a2l4 0 dotaper_dfrbp_hv_1
VDa2l5 vd_a2l5 0 3.3
VICLK_a2l5 inCLK_a2l5 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a2l5 inD_a2l5 0 PWL(0 3.3)
VIRESET_B_a2l5 inRESET_B_a2l5 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a2l5 oQ_a2l5 0 0.11p
CQ_N_a2l5 oQ_N_a2l5 0 0.001p
Xa2l5 inCLK_a2l5 inD_a2l5 inRESET_B_a2l5 oQ_a2l5 oQ_N_a2l5 vd_a2l5 0 dotaper_dfrbp_hv_1
VDa2l6 vd_a2l6 0 3.3
VICLK_a2l6 inCLK_a2l6 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a2l6 inD_a2l6 0 PWL(0 3.3)
VIRESET_B_a2l6 inRESET_B_a2l6 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a2l6 oQ_a2l6 0 0.16p
CQ_N_a2l6 oQ_N_a2l6 0 0.001p
Xa2l6 inCLK_a2l6 inD_a2l6 inRESET_B_a2l6 oQ_a2l6 oQ_N_a2l6 vd_a2l6 0 dotaper_dfrbp_hv_1
VDa3l0 vd_a3l0 0 3.3
VICLK_a3l0 inCLK_a3l0 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a3l0 inD_a3l0 0 PWL(0 3.3)
VIRESET_B_a3l0 inRESET_B_a3l0 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a3l0 oQ_a3l0 0 0.001p
CQ_N_a3l0 oQ_N_a3l0 0 0.001p
Xa3l0 inCLK_a3l0 inD_a3l0 inRESET_B_a3l0 oQ_a3l0 oQ_N_a3l0 vd_a3l0 0 dotaper_dfrbp_hv_1
VDa3l1 vd_a3l1 0 3.3
VICLK_a3l1 inCLK_a3l1 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a3l1 inD_a3l1 0 PWL(0 3.3)
VIRESET_B_a3l1 inRESET_B_a3l1 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a3l1 oQ_a3l1 0 0.001p
CQ_N_a3l1 oQ_N_a3l1 0 0.008p
Xa3l1 inCLK_a3l1 inD_a3l1 inRESET_B_a3l1 oQ_a3l1 oQ_N_a3l1 vd_a3l1 0 dotaper_dfrbp_hv_1
VDa3l2 vd_a3l2 0 3.3
VICLK_a3l2 inCLK_a3l2 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a3l2 inD_a3l2 0 PWL(0 3.3)
VIRESET_B_a3l2 inRESET_B_a3l2 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a3l2 oQ_a3l2 0 0.001p
CQ_N_a3l2 oQ_N_a3l2 0 0.02p
Xa3l2 inCLK_a3l2 inD_a3l2 inRESET_B_a3l2 oQ_a3l2 oQ_N_a3l2 vd_a3l2 0 dotaper_dfrbp_hv_1
VDa3l3 vd_a3l3 0 3.3
VICLK_a3l3 inCLK_a3l3 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a3l3 inD_a3l3 0 PWL(0 3.3)
VIRESET_B_a3l3 inRESET_B_a3l3 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a3l3 oQ_a3l3 0 0.001p
CQ_N_a3l3 oQ_N_a3l3 0 0.04p
Xa3l3 inCLK_a3l3 inD_a3l3 inRESET_B_a3l3 oQ_a3l3 oQ_N_a3l3 vd_a3l3 0 dotaper_dfrbp_hv_1
VDa3l4 vd_a3l4 0 3.3
VICLK_a3l4 inCLK_a3l4 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a3l4 inD_a3l4 0 PWL(0 3.3)
VIRESET_B_a3l4 inRESET_B_a3l4 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a3l4 oQ_a3l4 0 0.001p
CQ_N_a3l4 oQ_N_a3l4 0 0.07p
Xa3l4 inCLK_a3l4 inD_a3l4 inRESET_B_a3l4 oQ_a3l4 oQ_N_a3l4 vd_a3l4 0 dotaper_dfrbp_hv_1
VDa3l5 vd_a3l5 0 3.3
VICLK_a3l5 inCLK_a3l5 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a3l5 inD_a3l5 0 PWL(0 3.3)
VIRESET_B_a3l5 inRESET_B_a3l5 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a3l5 oQ_a3l5 0 0.001p
CQ_N_a3l5 oQ_N_a3l5 0 0.11p
Xa3l5 inCLK_a3l5 inD_a3l5 inRESET_B_a3l5 oQ_a3l5 oQ_N_a3l5 vd_a3l5 0 dotaper_dfrbp_hv_1
VDa3l6 vd_a3l6 0 3.3
VICLK_a3l6 inCLK_a3l6 0 PWL(0 0.0 2.8750n 0.0 3.1250n 3.3)
VID_a3l6 inD_a3l6 0 PWL(0 3.3)
VIRESET_B_a3l6 inRESET_B_a3l6 0 PWL(0 0.0 0.9833n 0.0 1.0167n 3.3 3.9833n 3.3 4.0167n 0.0 19.9833n 0.0 20.0167n 3.3)
CQ_a3l6 oQ_a3l6 0 0.001p
CQ_N_a3l6 oQ_N_a3l6 0 0.16p
Xa3l6 inCLK_a3l6 inD_a3l6 inRESET_B_a3l6 oQ_a3l6 oQ_N_a3l6 vd_a3l6 0 dotaper_dfrbp_hv_1
.meas tran d1_a0l0 trig v(inCLK_a0l0) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_a0l0) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a0l0 trig v(oQ_a0l0) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_a0l0) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a0l0 integ i(VDa0l0) from=3.966666666666667n to=11.5n
.meas tran s1_a0l0 find v(oQ_a0l0) at=11.4n
.meas tran d2_a0l0 trig v(inCLK_a0l0) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_a0l0) val=1.65 td=35.96666666666667n fall=1
.meas tran t2_a0l0 trig v(oQ_a0l0) val=1.65i td=35.96666666666667n fall=1 targ v(oQ_a0l0) val=0.66 td=35.96666666666667n fall=1
.meas tran e2_a0l0 integ i(VDa0l0) from=35.96666666666667n to=43.5n
.meas tran s2_a0l0 find v(oQ_a0l0) at=43.4n
.meas tran qD_0_a0l0 integ i(VID_a0l0) from=11.75n to=19.5n
.meas tran qD_1_a0l0 integ i(VID_a0l0) from=43.75n to=51.5n
.meas tran qCLK_0_a0l0 integ i(VICLK_a0l0) from=3.966666666666667n to=11.5n
.meas tran qCLK_1_a0l0 integ i(VICLK_a0l0) from=19.966666666666665n to=35.5n
.meas tran d1_a0l1 trig v(inCLK_a0l1) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_a0l1) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a0l1 trig v(oQ_a0l1) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_a0l1) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a0l1 integ i(VDa0l1) from=3.966666666666667n to=11.5n
.meas tran s1_a0l1 find v(oQ_a0l1) at=11.4n
.meas tran d2_a0l1 trig v(inCLK_a0l1) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_a0l1) val=1.65 td=35.96666666666667n fall=1
.meas tran t2_a0l1 trig v(oQ_a0l1) val=1.65i td=35.96666666666667n fall=1 targ v(oQ_a0l1) val=0.66 td=35.96666666666667n fall=1
.meas tran e2_a0l1 integ i(VDa0l1) from=35.96666666666667n to=43.5n
.meas tran s2_a0l1 find v(oQ_a0l1) at=43.4n
.meas tran d1_a0l2 trig v(inCLK_a0l2) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_a0l2) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a0l2 trig v(oQ_a0l2) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_a0l2) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a0l2 integ i(VDa0l2) from=3.966666666666667n to=11.5n
.meas tran s1_a0l2 find v(oQ_a0l2) at=11.4n
.meas tran d2_a0l2 trig v(inCLK_a0l2) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_a0l2) val=1.65 td=35.96666666666667n fall=1
.meas tran t2_a0l2 trig v(oQ_a0l2) val=1.65i td=35.96666666666667n fall=1 targ v(oQ_a0l2) val=0.66 td=35.96666666666667n fall=1
.meas tran e2_a0l2 integ i(VDa0l2) from=35.96666666666667n to=43.5n
.meas tran s2_a0l2 find v(oQ_a0l2) at=43.4n
.meas tran d1_a0l3 trig v(inCLK_a0l3) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_a0l3) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a0l3 trig v(oQ_a0l3) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_a0l3) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a0l3 integ i(VDa0l3) from=3.966666666666667n to=11.5n
.meas tran s1_a0l3 find v(oQ_a0l3) at=11.4n
.meas tran d2_a0l3 trig v(inCLK_a0l3) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_a0l3) val=1.65 td=35.96666666666667n fall=1
.meas tran t2_a0l3 trig v(oQ_a0l3) val=1.65i td=35.96666666666667n fall=1 targ v(oQ_a0l3) val=0.66 td=35.96666666666667n fall=1
.meas tran e2_a0l3 integ i(VDa0l3) from=35.96666666666667n to=43.5n
.meas tran s2_a0l3 find v(oQ_a0l3) at=43.4n
.meas tran d1_a0l4 trig v(inCLK_a0l4) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_a0l4) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a0l4 trig v(oQ_a0l4) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_a0l4) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a0l4 integ i(VDa0l4) from=3.966666666666667n to=11.5n
.meas tran s1_a0l4 find v(oQ_a0l4) at=11.4n
.meas tran d2_a0l4 trig v(inCLK_a0l4) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_a0l4) val=1.65 td=35.96666666666667n fall=1
.meas tran t2_a0l4 trig v(oQ_a0l4) val=1.65i td=35.96666666666667n fall=1 targ v(oQ_a0l4) val=0.66 td=35.96666666666667n fall=1
.meas tran e2_a0l4 integ i(VDa0l4) from=35.96666666666667n to=43.5n
.meas tran s2_a0l4 find v(oQ_a0l4) at=43.4n
.meas tran d1_a0l5 trig v(inCLK_a0l5) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_a0l5) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a0l5 trig v(oQ_a0l5) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_a0l5) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a0l5 integ i(VDa0l5) from=3.966666666666667n to=11.5n
.meas tran s1_a0l5 find v(oQ_a0l5) at=11.4n
.meas tran d2_a0l5 trig v(inCLK_a0l5) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_a0l5) val=1.65 td=35.96666666666667n fall=1
.meas tran t2_a0l5 trig v(oQ_a0l5) val=1.65i td=35.96666666666667n fall=1 targ v(oQ_a0l5) val=0.66 td=35.96666666666667n fall=1
.meas tran e2_a0l5 integ i(VDa0l5) from=35.96666666666667n to=43.5n
.meas tran s2_a0l5 find v(oQ_a0l5) at=43.4n
.meas tran d1_a0l6 trig v(inCLK_a0l6) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_a0l6) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a0l6 trig v(oQ_a0l6) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_a0l6) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a0l6 integ i(VDa0l6) from=3.966666666666667n to=11.5n
.meas tran s1_a0l6 find v(oQ_a0l6) at=11.4n
.meas tran d2_a0l6 trig v(inCLK_a0l6) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_a0l6) val=1.65 td=35.96666666666667n fall=1
.meas tran t2_a0l6 trig v(oQ_a0l6) val=1.65i td=35.96666666666667n fall=1 targ v(oQ_a0l6) val=0.66 td=35.96666666666667n fall=1
.meas tran e2_a0l6 integ i(VDa0l6) from=35.96666666666667n to=43.5n
.meas tran s2_a0l6 find v(oQ_a0l6) at=43.4n
.meas tran d1_a1l0 trig v(inCLK_a1l0) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_N_a1l0) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a1l0 trig v(oQ_N_a1l0) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_N_a1l0) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a1l0 integ i(VDa1l0) from=3.966666666666667n to=11.5n
.meas tran s1_a1l0 find v(oQ_N_a1l0) at=11.4n
.meas tran d2_a1l0 trig v(inCLK_a1l0) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_N_a1l0) val=1.65 td=35.96666666666667n rise=1
.meas tran t2_a1l0 trig v(oQ_N_a1l0) val=0.66 td=35.96666666666667n rise=1 targ v(oQ_N_a1l0) val=1.65i td=35.96666666666667n rise=1
.meas tran e2_a1l0 integ i(VDa1l0) from=35.96666666666667n to=43.5n
.meas tran s2_a1l0 find v(oQ_N_a1l0) at=43.4n
.meas tran qD_0_a1l0 integ i(VID_a1l0) from=11.75n to=19.5n
.meas tran qD_1_a1l0 integ i(VID_a1l0) from=43.75n to=51.5n
.meas tran qCLK_0_a1l0 integ i(VICLK_a1l0) from=3.966666666666667n to=11.5n
.meas tran qCLK_1_a1l0 integ i(VICLK_a1l0) from=19.966666666666665n to=35.5n
.meas tran d1_a1l1 trig v(inCLK_a1l1) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_N_a1l1) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a1l1 trig v(oQ_N_a1l1) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_N_a1l1) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a1l1 integ i(VDa1l1) from=3.966666666666667n to=11.5n
.meas tran s1_a1l1 find v(oQ_N_a1l1) at=11.4n
.meas tran d2_a1l1 trig v(inCLK_a1l1) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_N_a1l1) val=1.65 td=35.96666666666667n rise=1
.meas tran t2_a1l1 trig v(oQ_N_a1l1) val=0.66 td=35.96666666666667n rise=1 targ v(oQ_N_a1l1) val=1.65i td=35.96666666666667n rise=1
.meas tran e2_a1l1 integ i(VDa1l1) from=35.96666666666667n to=43.5n
.meas tran s2_a1l1 find v(oQ_N_a1l1) at=43.4n
.meas tran d1_a1l2 trig v(inCLK_a1l2) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_N_a1l2) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a1l2 trig v(oQ_N_a1l2) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_N_a1l2) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a1l2 integ i(VDa1l2) from=3.966666666666667n to=11.5n
.meas tran s1_a1l2 find v(oQ_N_a1l2) at=11.4n
.meas tran d2_a1l2 trig v(inCLK_a1l2) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_N_a1l2) val=1.65 td=35.96666666666667n rise=1
.meas tran t2_a1l2 trig v(oQ_N_a1l2) val=0.66 td=35.96666666666667n rise=1 targ v(oQ_N_a1l2) val=1.65i td=35.96666666666667n rise=1
.meas tran e2_a1l2 integ i(VDa1l2) from=35.96666666666667n to=43.5n
.meas tran s2_a1l2 find v(oQ_N_a1l2) at=43.4n
.meas tran d1_a1l3 trig v(inCLK_a1l3) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_N_a1l3) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a1l3 trig v(oQ_N_a1l3) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_N_a1l3) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a1l3 integ i(VDa1l3) from=3.966666666666667n to=11.5n
.meas tran s1_a1l3 find v(oQ_N_a1l3) at=11.4n
.meas tran d2_a1l3 trig v(inCLK_a1l3) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_N_a1l3) val=1.65 td=35.96666666666667n rise=1
.meas tran t2_a1l3 trig v(oQ_N_a1l3) val=0.66 td=35.96666666666667n rise=1 targ v(oQ_N_a1l3) val=1.65i td=35.96666666666667n rise=1
.meas tran e2_a1l3 integ i(VDa1l3) from=35.96666666666667n to=43.5n
.meas tran s2_a1l3 find v(oQ_N_a1l3) at=43.4n
.meas tran d1_a1l4 trig v(inCLK_a1l4) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_N_a1l4) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a1l4 trig v(oQ_N_a1l4) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_N_a1l4) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a1l4 integ i(VDa1l4) from=3.966666666666667n to=11.5n
.meas tran s1_a1l4 find v(oQ_N_a1l4) at=11.4n
.meas tran d2_a1l4 trig v(inCLK_a1l4) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_N_a1l4) val=1.65 td=35.96666666666667n rise=1
.meas tran t2_a1l4 trig v(oQ_N_a1l4) val=0.66 td=35.96666666666667n rise=1 targ v(oQ_N_a1l4) val=1.65i td=35.96666666666667n rise=1
.meas tran e2_a1l4 integ i(VDa1l4) from=35.96666666666667n to=43.5n
.meas tran s2_a1l4 find v(oQ_N_a1l4) at=43.4n
.meas tran d1_a1l5 trig v(inCLK_a1l5) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_N_a1l5) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a1l5 trig v(oQ_N_a1l5) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_N_a1l5) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a1l5 integ i(VDa1l5) from=3.966666666666667n to=11.5n
.meas tran s1_a1l5 find v(oQ_N_a1l5) at=11.4n
.meas tran d2_a1l5 trig v(inCLK_a1l5) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_N_a1l5) val=1.65 td=35.96666666666667n rise=1
.meas tran t2_a1l5 trig v(oQ_N_a1l5) val=0.66 td=35.96666666666667n rise=1 targ v(oQ_N_a1l5) val=1.65i td=35.96666666666667n rise=1
.meas tran e2_a1l5 integ i(VDa1l5) from=35.96666666666667n to=43.5n
.meas tran s2_a1l5 find v(oQ_N_a1l5) at=43.4n
.meas tran d1_a1l6 trig v(inCLK_a1l6) val=1.65 td=3.966666666666667n rise=1 targ v(oQ_N_a1l6) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a1l6 trig v(oQ_N_a1l6) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_N_a1l6) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a1l6 integ i(VDa1l6) from=3.966666666666667n to=11.5n
.meas tran s1_a1l6 find v(oQ_N_a1l6) at=11.4n
.meas tran d2_a1l6 trig v(inCLK_a1l6) val=1.65 td=35.96666666666667n rise=1 targ v(oQ_N_a1l6) val=1.65 td=35.96666666666667n rise=1
.meas tran t2_a1l6 trig v(oQ_N_a1l6) val=0.66 td=35.96666666666667n rise=1 targ v(oQ_N_a1l6) val=1.65i td=35.96666666666667n rise=1
.meas tran e2_a1l6 integ i(VDa1l6) from=35.96666666666667n to=43.5n
.meas tran s2_a1l6 find v(oQ_N_a1l6) at=43.4n
.meas tran d1_a2l0 trig v(inRESET_B_a2l0) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_a2l0) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a2l0 trig v(oQ_a2l0) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_a2l0) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a2l0 integ i(VDa2l0) from=3.966666666666667n to=19.5n
.meas tran s1_a2l0 find v(oQ_a2l0) at=19.4n
.meas tran qRESET_B_0_a2l0 integ i(VIRESET_B_a2l0) from=3.966666666666667n to=19.5n
.meas tran qRESET_B_1_a2l0 integ i(VIRESET_B_a2l0) from=19.966666666666665n to=35.5n
.meas tran d1_a2l1 trig v(inRESET_B_a2l1) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_a2l1) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a2l1 trig v(oQ_a2l1) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_a2l1) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a2l1 integ i(VDa2l1) from=3.966666666666667n to=19.5n
.meas tran s1_a2l1 find v(oQ_a2l1) at=19.4n
.meas tran d1_a2l2 trig v(inRESET_B_a2l2) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_a2l2) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a2l2 trig v(oQ_a2l2) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_a2l2) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a2l2 integ i(VDa2l2) from=3.966666666666667n to=19.5n
.meas tran s1_a2l2 find v(oQ_a2l2) at=19.4n
.meas tran d1_a2l3 trig v(inRESET_B_a2l3) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_a2l3) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a2l3 trig v(oQ_a2l3) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_a2l3) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a2l3 integ i(VDa2l3) from=3.966666666666667n to=19.5n
.meas tran s1_a2l3 find v(oQ_a2l3) at=19.4n
.meas tran d1_a2l4 trig v(inRESET_B_a2l4) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_a2l4) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a2l4 trig v(oQ_a2l4) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_a2l4) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a2l4 integ i(VDa2l4) from=3.966666666666667n to=19.5n
.meas tran s1_a2l4 find v(oQ_a2l4) at=19.4n
.meas tran d1_a2l5 trig v(inRESET_B_a2l5) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_a2l5) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a2l5 trig v(oQ_a2l5) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_a2l5) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a2l5 integ i(VDa2l5) from=3.966666666666667n to=19.5n
.meas tran s1_a2l5 find v(oQ_a2l5) at=19.4n
.meas tran d1_a2l6 trig v(inRESET_B_a2l6) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_a2l6) val=1.65 td=3.966666666666667n fall=1
.meas tran t1_a2l6 trig v(oQ_a2l6) val=1.65i td=3.966666666666667n fall=1 targ v(oQ_a2l6) val=0.66 td=3.966666666666667n fall=1
.meas tran e1_a2l6 integ i(VDa2l6) from=3.966666666666667n to=19.5n
.meas tran s1_a2l6 find v(oQ_a2l6) at=19.4n
.meas tran d1_a3l0 trig v(inRESET_B_a3l0) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_N_a3l0) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a3l0 trig v(oQ_N_a3l0) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_N_a3l0) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a3l0 integ i(VDa3l0) from=3.966666666666667n to=19.5n
.meas tran s1_a3l0 find v(oQ_N_a3l0) at=19.4n
.meas tran d1_a3l1 trig v(inRESET_B_a3l1) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_N_a3l1) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a3l1 trig v(oQ_N_a3l1) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_N_a3l1) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a3l1 integ i(VDa3l1) from=3.966666666666667n to=19.5n
.meas tran s1_a3l1 find v(oQ_N_a3l1) at=19.4n
.meas tran d1_a3l2 trig v(inRESET_B_a3l2) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_N_a3l2) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a3l2 trig v(oQ_N_a3l2) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_N_a3l2) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a3l2 integ i(VDa3l2) from=3.966666666666667n to=19.5n
.meas tran s1_a3l2 find v(oQ_N_a3l2) at=19.4n
.meas tran d1_a3l3 trig v(inRESET_B_a3l3) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_N_a3l3) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a3l3 trig v(oQ_N_a3l3) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_N_a3l3) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a3l3 integ i(VDa3l3) from=3.966666666666667n to=19.5n
.meas tran s1_a3l3 find v(oQ_N_a3l3) at=19.4n
.meas tran d1_a3l4 trig v(inRESET_B_a3l4) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_N_a3l4) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a3l4 trig v(oQ_N_a3l4) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_N_a3l4) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a3l4 integ i(VDa3l4) from=3.966666666666667n to=19.5n
.meas tran s1_a3l4 find v(oQ_N_a3l4) at=19.4n
.meas tran d1_a3l5 trig v(inRESET_B_a3l5) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_N_a3l5) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a3l5 trig v(oQ_N_a3l5) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_N_a3l5) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a3l5 integ i(VDa3l5) from=3.966666666666667n to=19.5n
.meas tran s1_a3l5 find v(oQ_N_a3l5) at=19.4n
.meas tran d1_a3l6 trig v(inRESET_B_a3l6) val=1.65 td=3.966666666666667n fall=1 targ v(oQ_N_a3l6) val=1.65 td=3.966666666666667n rise=1
.meas tran t1_a3l6 trig v(oQ_N_a3l6) val=0.66 td=3.966666666666667n rise=1 targ v(oQ_N_a3l6) val=1.65i td=3.966666666666667n rise=1
.meas tran e1_a3l6 integ i(VDa3l6) from=3.966666666666667n to=19.5n
.meas tran s1_a3l6 find v(oQ_N_a3l6) at=19.4n
.option trtol=1 reltol=1e-4
.tran 2e-11 52.0n
.end
