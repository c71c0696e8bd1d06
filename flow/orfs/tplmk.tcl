# Writes the row template (tech/template.tcl) as Make variables for the ORFS platform's
# config.mk, so that no template number is typed twice. usage: tclsh tplmk.tcl TEMPLATE OUT.mk
lassign $argv tpl out
source $tpl
set f [open $out w]
puts $f "# generated from $tpl by flow/orfs/tplmk.tcl: do not edit"
foreach v {site_name site_w track_h H rail_w m2_xoff m1_yoff tap_max vdd} {
    puts $f "export TPL_[string toupper $v] = [set tpl::$v]"
}
close $f
