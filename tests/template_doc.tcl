# The template's numbers are stated (docs/template.md) as tech/template.tcl sets them: site, height
# in tracks, rails, routing tracks (where pins sit), NWell edge, tap interval. Each statement is
# built from the template's own variables and must appear in the page.
# usage: tclsh tests/template_doc.tcl [TEMPLATE.tcl] [PAGE.md]   (defaults: the committed pair)
# Prints one PASS/FAIL line per statement, tagged [feature library.template_in_numbers].
set root [file dirname [file normalize [info script]]]/..
set tpl [expr {[llength $argv] > 0 ? [lindex $argv 0] : "$root/tech/template.tcl"}]
set page [expr {[llength $argv] > 1 ? [lindex $argv 1] : "$root/docs/template.md"}]
source $tpl
set fd [open $page]; set md [read $fd]; close $fd
proc u {v} { return [format %.2f $v] }
set want [list \
    site            "| SITE `$tpl::site_name` width | [u $tpl::site_w] um |" \
    height          "| row height | $tpl::tracks tracks x [u $tpl::track_h] = **[u $tpl::H] um** |" \
    rails           "| VDD / VSS rails | Metal1, [u $tpl::rail_w] um wide, centred on y = [u $tpl::H] / y = 0 |" \
    vertical_tracks "| vertical routing tracks | x = [u $tpl::m2_xoff] + k x [u $tpl::site_w] |" \
    horizontal_tracks "| horizontal routing tracks | y = [expr {$tpl::m1_yoff == 0 ? {} : "[u $tpl::m1_yoff] + "}]k x [u $tpl::track_h] |" \
    nwell_edge      "| NWell | y = [u $tpl::nw_y] up to the cell top" \
    tap_interval    "| tap interval | tapless run between two tap cells <= **[format %g $tpl::tap_max] um** |" \
]
set bad 0
foreach {what s} $want {
    if {[string first $s $md] >= 0} { puts "PASS \[feature library.template_in_numbers\] template $what stated as set: $s" } \
    else { incr bad; puts "FAIL \[feature library.template_in_numbers\] template $what: [file tail $page] does not state '$s' (tech/template.tcl)" }
}
exit [expr {$bad ? 1 : 0}]
