#!/usr/bin/env tclsh
# indep/indep.tcl: the independent Liberty bench (issue 23). See indep/README.md.
#   tclsh indep/indep.tcl sim CELL CORNER OUTDIR [LIBERTY]   -> OUTDIR/CELL.CORNER.meas
#   tclsh indep/indep.tcl check LIBERTY CELL CORNER MEASFILE  -> PASS|FAIL lines
set here [file dirname [info script]]
source $here/lib.tcl
source $here/deck.tcl
source $here/sim.tcl
source $here/check.tcl
if {[info exists ::indep_lib_only]} return
set cmd [lindex $argv 0]
switch -- $cmd {
    sim {
        if {[llength $argv] < 4} { puts stderr "usage: indep.tcl sim CELL CORNER OUTDIR [LIBERTY]"; exit 2 }
        lassign $argv - cell corner outdir libf
        if {[catch {ind::sim $cell $corner $outdir $libf} cpu]} { puts stderr "indep sim $cell $corner: $cpu"; exit 1 }
        puts "indep sim $cell $corner: ngspice cpu [format %.2f $cpu] s"
    }
    check {
        if {[llength $argv] != 5} { puts stderr "usage: indep.tcl check LIBERTY CELL CORNER MEASFILE"; exit 2 }
        lassign $argv - libf cell corner measf
        if {[catch {ind::check $libf $cell $corner $measf} nfail]} { puts "FAIL error $cell $corner: $nfail"; exit 1 }
        exit [expr {$nfail ? 1 : 0}]
    }
    default { puts stderr "usage: indep.tcl sim|check ..."; exit 2 }
}
