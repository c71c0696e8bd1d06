# netgen LVS of the Magic-extracted merged block GDS against the routed netlist (CDL).
# Cells carry no substrate tie, so each cell's bulk node is a separate pin in the layout;
# netgen then flattens those cells and compares devices at the top. The verdict is read
# from the final (top-level) comparison: it must say "Circuits match uniquely", with no
# property errors and equivalent pin lists. netgen exits 0 on a mismatch: we parse.
# usage: tclsh lvs.tcl TOP LAYOUT.spice REF.cdl REPORT
lassign $argv top lay sch rpt
set setup $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
# the CDL writes MOS as M-cards (kit form); netgen gets the X-card copy Magic's extraction matches
if {[catch {exec tclsh [file dirname [info script]]/../cdl_mcards.tcl -netgen $sch $rpt.cdl} e]} { puts "LVS $top: FAIL $e"; exit 1 }
catch {exec netgen -batch lvs "$lay $top" "$rpt.cdl $top" $setup $rpt >& $rpt.log}
set f [open $rpt]; set txt [read $f]; close $f
# the last block of the report is the top cell comparison
set i [string last "Subcircuit summary:" $txt]
if {$i < 0} { puts "LVS $top: FAIL no comparison in $rpt"; exit 1 }
set last [string range $txt $i end]
set bad {}
if {![regexp "Circuit 1: $top\\s" $last]} { lappend bad "last comparison is not $top" }
if {![regexp {Final result: Circuits match uniquely\.} $last]} { lappend bad "top-level netlists do not match" }
if {![regexp {Cell pin lists are equivalent} $last]} { lappend bad "pin mismatch" }
if {[regexp {property errors} $txt]} { lappend bad "property (W/L/m) errors" }
regexp {Number of devices: (\d+)\s*\|Number of devices: (\d+)} $last -> d1 d2
regexp {Number of nets: (\d+)\s*\|Number of nets: (\d+)} $last -> n1 n2
if {[llength $bad]} { puts "LVS $top: FAIL [join $bad {; }] (see $rpt)"; exit 1 }
puts "LVS $top: match ($d1 devices, $n1 nets; layout = routed netlist)"
