# LVS of one cell with netgen and the kit's setup; netgen exits 0 on a mismatch,
# so the result is read from its report. usage: tclsh lvs.tcl CELL LAYOUT.spice SCHEM.cdl REPORT
lassign $argv cell lay sch rpt
set setup $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
# the CDL writes MOS as M-cards (kit form); netgen gets the X-card copy Magic's extraction matches
if {[catch {exec tclsh [file dirname [info script]]/cdl_mcards.tcl -netgen $sch $rpt.cdl} e]} { puts "LVS $cell: FAIL $e"; exit 1 }
catch {exec netgen -batch lvs "$lay $cell" "$rpt.cdl $cell" $setup $rpt >& $rpt.log}
set f [open $rpt]; set txt [read $f]; close $f
set bad {}
if {[regexp {has no elements and/or nodes} $txt]} {
    # device-less cell (fill, tap): netgen only compares pins; also demand no device in the layout
    set lf [open $lay]; set ltxt [read $lf]; close $lf
    if {[regexp -line {^[XMxm]\S*\s} $ltxt]} { lappend bad "layout has devices, schematic has none" }
    # (and the other way round: a schematic with devices against a layout without any)
    set sf [open $rpt.cdl]; set stxt [read $sf]; close $sf
    if {[regexp -line {^[XMDxmd]\S*\s} $stxt]} { lappend bad "schematic has devices, layout has none" }
    if {![regexp {Cell pin lists are equivalent} $txt]} { lappend bad "pin mismatch" }
    if {[llength $bad]} { puts "LVS $cell: FAIL [join $bad {; }] (see $rpt)"; exit 1 }
    puts "LVS $cell: match (no devices; pins equivalent)"
    exit 0
}
if {![regexp {Circuits match uniquely\.} $txt]} { lappend bad "netlists do not match" }
if {[regexp {property errors} $txt]} { lappend bad "property (W/L/m) errors" }
if {[regexp {Netlists do not match} $txt]} { lappend bad "topology mismatch" }
if {[regexp {pins? (?:do not|don't) match|Cells have no pins in common} $txt]} { lappend bad "pin mismatch" }
if {[llength $bad]} {
    puts "LVS $cell: FAIL [join [lsort -unique $bad] {; }] (see $rpt)"
    exit 1
}
puts "LVS $cell: match"
