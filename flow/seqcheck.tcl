# Post-extraction clocked-sequence check of a sequential cell (issue 14): the steps of
# seq::steps (char/seq.tcl: capture of 0 and 1, hold with D toggling while the clock is
# stable, reset (and set) priority over the clock, asynchronous reset mid-cycle; latch
# transparency and hold; clock-gate pass, block and no glitch) driven into the C-extracted
# netlist; every output is sampled at the end of every step and at the middle of every
# step from 4 ns on (of 8), over the whole step when the output must not change (a glitch or a late output fails).
# usage: tclsh flow/seqcheck.tcl CELL PEX.spice CORNER OUTDIR [SPEC.seq]
source [file dirname [info script]]/../char/common.tcl
# ---- the output levels of a step (tests/gates.tcl calls them with numbers) ----
namespace eval seqcheck { variable lo 0.1; variable hi 0.9 }
# sampled output v (V): 1 above hi x VDD, 0 below lo x VDD, else X
proc seqcheck::level {v vdd} { expr {$v > $seqcheck::hi*$vdd ? 1 : ($v < $seqcheck::lo*$vdd ? 0 : "X")} }
# a step expecting x: the end sample v at x, and the whole window (min mn, max mx) on its side
proc seqcheck::step_ok {x v mn mx vdd} {
    expr {[level $v $vdd] eq $x && ($x ? $mn > $seqcheck::hi*$vdd : $mx < $seqcheck::lo*$vdd)}
}
if {[info exists ::gates_only]} return
lassign $argv cell pex corner out sf
if {$sf ne ""} { dict set seq::specfile $cell $sf }
if {$out eq ""} { char::die "usage: seqcheck.tcl CELL PEX.spice CORNER OUTDIR" }
if {[catch {seq::steps $cell} steps]} { char::die "$cell: $steps" }
if {[catch {spice::corner $corner} e]} { char::die $e }
file mkdir $out
lassign [spice::corner $corner] lib vdd temp
set ins [seq::ins $cell]; set outs [seq::outs $cell]
set per 8e-9; set tr 100e-12
set d "* seqcheck $cell $corner\n[spice::header $corner]"
append d ".include [file normalize $pex]\nVDD VDD 0 $vdd\nVSS VSS 0 0\n"
set cur {}
foreach st $steps { foreach {p v} [lindex $st 0] { if {![dict exists $cur $p]} { dict set cur $p $v } } }
foreach p $ins {
    if {![dict exists $cur $p]} { char::die "$cell: input $p never set by the sequence" }
    set prev [expr {[dict get $cur $p]*$vdd}]
    set pwl "0 $prev"
    set r 0
    foreach st $steps {
        set in [lindex $st 0]
        if {[dict exists $in $p]} {
            set v [expr {[dict get $in $p]*$vdd}]
            if {$r > 0 && $v != $prev} { append pwl " [expr {$r*$per}] $prev [expr {$r*$per+$tr}] $v" }
            set prev $v
        }
        incr r
    }
    append d "V$p $p 0 PWL($pwl)\n"
}
append d "XDUT [spice::pins $pex $cell] $cell\n"
# 10 fF load and 400 kohm to VDD/2 (as flow/simcheck.tcl): an output left floating drifts
append d "VMID vmid 0 [expr {$vdd/2.0}]\n"
foreach o $outs { append d "C$o $o 0 10f\nRF$o $o vmid 400k\n" }
append d ".tran 10p [expr {[llength $steps]*$per}]\n"
# a step whose expected outputs equal the previous step's must not move them at all (a
# glitch from D or GATE toggling fails): its window is the whole step
set r 0; set pexp ""
foreach st $steps {
    set w0 [expr {[lindex $st 1] eq $pexp ? $r*$per : $r*$per+4e-9}]
    set pexp [lindex $st 1]
    foreach o $outs {
        set ol [string tolower $o]
        append d ".meas tran e_${ol}_$r find v($o) at=[expr {($r+1)*$per-0.1e-9}]\n"
        # excursion over the settled part of the step (glitch)
        append d ".meas tran mx_${ol}_$r max v($o) from=$w0 to=[expr {($r+1)*$per}]\n"
        append d ".meas tran mn_${ol}_$r min v($o) from=$w0 to=[expr {($r+1)*$per}]\n"
    }
    incr r
}
append d ".end\n"
char::writefile $out/seqcheck_$corner.sp $d
set res [spice::run $out seqcheck_$corner.sp]
set bad {}; set r 0
set rep [open $out/seqcheck_$corner.txt w]
foreach st $steps {
    lassign $st in exp comment
    foreach o $outs x $exp {
        set ol [string tolower $o]
        foreach k [list e_${ol}_$r mx_${ol}_$r mn_${ol}_$r] { if {![dict exists $res $k]} { lappend bad "step $r $o: no result"; continue } }
        if {![dict exists $res e_${ol}_$r] || ![dict exists $res mx_${ol}_$r] || ![dict exists $res mn_${ol}_$r]} continue
        set v [dict get $res e_${ol}_$r]; set mx [dict get $res mx_${ol}_$r]; set mn [dict get $res mn_${ol}_$r]
        set ok [seqcheck::step_ok $x $v $mn $mx $vdd]
        puts $rep "step $r ($in) $comment: $o=[format %.3f $v] V (min [format %.3f $mn], max [format %.3f $mx]; expect $x)[expr {$ok ? "" : " BAD"}]"
        if {!$ok} { lappend bad "step $r ($comment; inputs $in): $o=[format %.2f $v] V (range [format %.2f $mn]..[format %.2f $mx]) expected $x" }
    }
    incr r
}
close $rep
if {[llength $bad]} { puts "SEQ $cell $corner: FAIL [join [lrange $bad 0 2] {; }][expr {[llength $bad] > 3 ? " (and [expr {[llength $bad]-3}] more)" : ""}]"; exit 1 }
puts "SEQ $cell $corner: [llength $steps] steps x [llength $outs] output(s) as expected"
