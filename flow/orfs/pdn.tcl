# Dotaper ORFS platform: power grid. Metal1 followpins on the cells' rails (tech/template.tcl
# rail_w), Metal4 vertical straps joining them (stacked vias through Metal2/Metal3), Metal5
# horizontal straps carrying the grid's pins. Strap widths and pitches are multiples of the
# template's site (Metal4 straps sit between Metal2 signal tracks' vias, not on cell pins).
source $::env(PLATFORM_DIR)/template.tcl
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
set w [expr {2.5 * $tpl::site_w}]
add_pdn_stripe -grid {grid} -layer {Metal1} -width $tpl::rail_w -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width $w -pitch [expr {35 * $tpl::site_w}] -offset [expr {9 * $tpl::site_w}]
add_pdn_stripe -grid {grid} -layer {Metal5} -width $w -pitch [expr {4 * $tpl::H}] -offset [expr {1.5 * $tpl::H}]
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
