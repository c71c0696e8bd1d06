# A case of the independent bench against numbers made apart from it (issue 48): the case's
# README names the cell, the edge and the corner in its title and gives, per table point, the
# expected delay (50 %-50 %) and output transition (20 %-80 %) of that edge; the bench's own
# measurement of the cell (indep.tcl sim, a .meas file) must be within the bench's tolerances of
# them (delay 5 %, transition 10 %, ind::tol of indep/check.tcl) at every point, or FAIL naming the
# cell, the point and the figure. A point the bench does not sample fails too.
#   tclsh tests/indep_case.tcl CASE/README.md MEASFILE   PASS/FAIL lines, exit 1 on a FAIL, 2 on bad input
set root [file normalize [file dirname [info script]]/..]
set ::indep_lib_only 1
source $root/indep/indep.tcl
namespace eval icase {}
# the case: {cell dir from to corner points}; points: list of {slew load delay transition}
proc icase::parse {f} {
    set t [ind::readf $f]
    if {![regexp -line {^# [^:]+: (dotaper_\w+), (rising|falling) (\w+)->(\w+) at (\w+),} $t -> cell dir from to corner]} {
        error "$f: no title '# NAME: CELL, rising|falling PIN->PIN at CORNER, ...'"
    }
    set pts {}
    foreach {- s c d tr} [regexp -all -inline -line {^\| ([0-9.]+) ns, ([0-9.]+) pF[^|]*\| ([0-9.]+) ns[^|]*\| ([0-9.]+) ns[^|]*\|$} $t] {
        lappend pts [list $s $c $d $tr]
    }
    if {![llength $pts]} { error "$f: no table row '| S ns, C pF ... | D ns ... | T ns ... |'" }
    return [list $cell [expr {$dir eq "rising" ? "rise" : "fall"}] $from $to $corner $pts]
}
# bench value b against the case's e for KIND (delay|transition): 1 within the bench's tolerance
proc icase::within {kind b e} { expr {abs($b - $e) <= [dict get $ind::tol $kind]*abs($e)} }
if {[info exists ::gates_only]} return
lassign $argv casef measf
if {$measf eq ""} { puts stderr "usage: tests/indep_case.tcl CASE/README.md MEASFILE"; exit 2 }
foreach f [list $casef $measf] { if {![file readable $f]} { puts stderr "indep case: cannot read $f"; exit 2 } }
if {[catch {icase::parse $casef} c]} { puts stderr "indep case: $c"; exit 2 }
lassign $c cell odir from to corner pts
set name [file tail [file dirname [file normalize $casef]]]
set bad 0
foreach p $pts {
    lassign $p s cl ed et
    set what "indep case $name: $cell $corner $from->$to $odir at ($s ns, $cl pF)"
    set hit ""
    foreach l [split [ind::readf $measf] \n] {
        if {[lindex $l 0] ne "arc"} continue
        lassign $l - w r
        if {[dict get $w out] ne $to || [dict get $w pin] ne $from} continue
        if {abs([dict get $w slew] - $s) > 1e-9 || abs([dict get $w load] - $cl) > 1e-9} continue
        # the copy whose output makes this edge: it starts on the other rail
        set v0 [dict get $r v0]; set V [dict get $r vout]
        if {$v0 eq "" || ($odir eq "fall") != ($v0 > 0.5*$V)} continue
        set hit $r; break
    }
    if {$hit eq ""} { puts "FAIL $what: the bench has no such measurement (point not sampled)"; incr bad; continue }
    set bd [expr {[dict get $hit d1]*1e9}]; set bt [expr {abs([dict get $hit t1])*1e9}]
    set st [ind::unsettled $hit 1 [dict get $hit vout]]
    set fails {}
    if {$st ne ""} { lappend fails "output not settled before the edge ($st)" }
    if {![icase::within delay $bd $ed]} { lappend fails "delay [format %.4f $bd] ns, the case [format %.4f $ed] ([format %+.1f [expr {100*($bd-$ed)/$ed}]] %, limit [expr {100*[dict get $ind::tol delay]}] %)" }
    if {![icase::within transition $bt $et]} { lappend fails "transition [format %.4f $bt] ns, the case [format %.4f $et] ([format %+.1f [expr {100*($bt-$et)/$et}]] %, limit [expr {100*[dict get $ind::tol transition]}] %)" }
    if {[llength $fails]} { puts "FAIL $what: [join $fails {; }]"; incr bad } \
    else { puts "PASS $what: delay [format %.4f $bd] ns (case $ed), transition [format %.4f $bt] ns (case $et)" }
}
exit [expr {$bad ? 1 : 0}]
