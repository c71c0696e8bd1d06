# Check: for every cell with a timing arc, one arc re-simulated on its own from the
# extracted netlist agrees with the Liberty within 10 %.
#   tclsh char/resim.tcl CORNER LIB.lib OUTDIR [CELL...]
# The point lies between table rows (input slew 30 % of the way from the 3rd to the 4th
# index) on the 5th load index, so OpenSTA interpolates (report_dcalc); the simulation
# is a single copy of the cell with a 1 ps step (the tables use 50 ps with trtol 1).
# Compared: cell_rise, cell_fall, rise_transition, fall_transition.
# Prints "PASS resim CELL CORNER ..." or "FAIL resim CELL CORNER ..." per cell.
source [file dirname [info script]]/sta.tcl
source [file dirname [info script]]/bench.tcl
set tol 0.10
lassign $argv corner lib dir
if {$lib eq "" || $dir eq ""} { char::die "usage: resim.tcl CORNER LIB.lib OUTDIR \[CELL...\]" }
if {[catch {spice::corner $corner} e]} { char::die $e }
if {![file readable $lib]} { char::die "cannot read $lib" }
set cells [lrange $argv 3 end]
if {![llength $cells]} { set cells [char::cells] }
set s $char::slews
set slew [expr {[lindex $s 2] + 0.3*([lindex $s 3]-[lindex $s 2])}]
set pts {}; set todo {}
foreach c $cells {
    if {[catch {char::kind $c} k]} { char::die $k }
    if {$k ne "logic" || ![llength [char::arcs [char::tt $c]]]} continue
    set load [lindex [char::loads $c] 4]
    lappend pts [sta::arcpoint $c 0 $slew $load]
    lappend todo $c $load
}
if {![llength $pts]} { char::die "no cell with a timing arc" }
if {[catch {sta::points $dir/sta [file normalize $lib] [sta::libname $lib] $pts} tab]} { char::die $tab }
set bad 0
foreach {c load} $todo t $tab {
    if {[catch {bench::point $c $corner $dir/$c 0 $slew $load 1e-12} sim]} { puts "FAIL resim $c $corner: simulation failed: $sim"; set bad 1; continue }
    set a [lindex [char::arcs [char::tt $c]] 0]
    set worst 0; set msg {}
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $t $k] || ![dict exists $sim $k]} { lappend msg "$k missing"; set worst 1; continue }
        set l [dict get $t $k]; set x [dict get $sim $k]
        set err [expr {abs($l-$x)/abs($x)}]
        if {$err > $worst} { set worst $err }
        if {$err > $tol} { lappend msg "$k Liberty [format %.4f $l] ns vs simulated [format %.4f $x] ns ([format %+.1f [expr {($l-$x)/$x*100}]] %)" }
    }
    set where "[dict get $a in]->[dict get $a out] at [format %.3f $slew] ns, [format %.4g $load] pF"
    if {[llength $msg]} { puts "FAIL resim $c $corner $where: [join $msg {; }]"; set bad 1 } \
    else { puts "PASS resim $c $corner $where: worst of 4 within [format %.1f [expr {$worst*100}]] % (limit [expr {$tol*100}] %)" }
}
exit $bad
