# Dotaper ORFS platform: well taps. Ordinary cells carry no well or substrate tie, so
# dotaper_tap_hv is placed in every row at the template's interval (tech/template.tcl tap_max,
# the largest tapless run) and as the end cap of every row, so that row ends are tied too.
# tapcell's -distance is the checkerboard offset: taps repeat every 2*distance in a row.
source $::env(PLATFORM_DIR)/template.tcl
cut_rows
tapcell -distance [expr {$tpl::tap_max / 2.0}] -tapcell_master dotaper_tap_hv -endcap_master dotaper_tap_hv
