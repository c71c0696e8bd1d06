# Dotaper ORFS platform: routing tracks. Metal1 and Metal2 on the row template
# (tech/template.tcl, copied into the platform at build time): Metal2 vertical tracks on
# x = m2_xoff + k*site_w, the cells' pin pads and output buses on the Metal1 tracks
# y = m1_yoff + k*track_h. Upper layers take the pitch and offset of the kit's tech LEF.
source $::env(PLATFORM_DIR)/template.tcl
foreach l {Metal1 Metal2} {
    make_tracks $l -x_offset $tpl::m2_xoff -x_pitch $tpl::site_w -y_offset $tpl::m1_yoff -y_pitch $tpl::track_h
}
foreach l {Metal3 Metal4 Metal5 TopMetal1 TopMetal2} { make_tracks $l }
