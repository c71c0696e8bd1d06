# Post-extraction logic check: drive every row of the cell's truth table (the same
# file the Verilog test uses) into the C-extracted netlist and compare the outputs.
# usage: tclsh simcheck.tcl CELL PEX.spice TRUTH.tt CORNER OUTDIR
source [file dirname [info script]]/spice.tcl
# ---- the logic level of an output (tests/gates.tcl calls it with numbers) ----
namespace eval simcheck { variable lo 0.1; variable hi 0.9 }
# sampled output v (V): 1 above hi x VDD, 0 below lo x VDD, else X
proc simcheck::level {v vdd} { expr {$v > $simcheck::hi*$vdd ? 1 : ($v < $simcheck::lo*$vdd ? 0 : "X")} }
if {[info exists ::gates_only]} return
lassign $argv cell pex tt corner out
file mkdir $out
lassign [spice::corner $corner] lib vdd temp
set f [open $tt]; set lines [split [string trim [read $f]] \n]; close $f
lassign [split [lindex $lines 0] :] ins outs
set ins [string trim $ins]; set outs [string trim $outs]
if {$outs eq ""} { set outs $ins; set ins {} }
set rows {}
foreach l [lrange $lines 1 end] {
    lassign [split $l :] a b
    if {[llength $ins] == 0} { set b $a; set a {} }
    lappend rows [list [string trim $a] [string trim $b]]
}
# every row after every row (each ordered pair once): a node left floating by a broken
# network keeps the previous row's charge, so each row is also entered from every state
set seq {}
foreach r1 $rows { foreach r2 $rows { lappend seq $r1 $r2 } }
set rows $seq
set per 5e-9; set tr 100e-12
set d "* simcheck $cell $corner\n[spice::header $corner]"
append d ".include [file normalize $pex]\nVDD VDD 0 $vdd\nVSS VSS 0 0\n"
set i 0
foreach p $ins {
    set prev [expr {[lindex $rows 0 0 $i]*$vdd}]
    set pwl "0 $prev"
    set r 0
    foreach row $rows {
        set v [expr {[lindex $row 0 $i]*$vdd}]
        if {$r > 0} { append pwl " [expr {$r*$per}] $prev [expr {$r*$per+$tr}] $v" }
        set prev $v
        incr r
    }
    append d "V$p $p 0 PWL($pwl)\n"
    incr i
}
append d "XDUT [spice::pins $pex $cell] $cell\n"
# 10 fF load, and 400 kohm to VDD/2: a driven output stays at its rail (4 uA at most), an
# output left floating by a broken network drifts out of the 10 % band within the 5 ns row
# (tau 4 ns) instead of holding the previous row's charge. 5 ns: dly_prog_hv code 11 at slow
# (3.7 ns into 8 fF) had only just settled in a 4 ns row
append d "VMID vmid 0 [expr {$vdd/2.0}]\n"
foreach o $outs { append d "C$o $o 0 10f\nRF$o $o vmid 400k\n" }
# time step at most 100 ps (ngspice's default cap is the 20 ps print step): the rows are mostly
# idle after their edge, and the local truncation error still sets the step on every edge and
# on a floating output's drift (a22o_hv_1, 512 rows: 22 s -> 6 s, sampled outputs within 0.2 mV)
append d ".tran 20p [expr {[llength $rows]*$per}] 0 100p\n"
set r 0
foreach row $rows {
    foreach o $outs { append d ".meas tran o_[string tolower $o]_$r find v($o) at=[expr {($r+1)*$per-0.2e-9}]\n" }
    incr r
}
append d ".end\n"
set fd [open $out/simcheck_$corner.sp w]; puts $fd $d; close $fd
set res [spice::run $out simcheck_$corner.sp]
set bad {}; set r 0
set rep [open $out/simcheck_$corner.txt w]
foreach row $rows {
    set j 0
    foreach o $outs {
        set exp [lindex $row 1 $j]
        set k o_[string tolower $o]_$r
        if {![dict exists $res $k]} { lappend bad "row $r $o: no result"; incr j; continue }
        set v [dict get $res $k]
        set got [simcheck::level $v $vdd]
        puts $rep "[lindex $row 0] -> $o=[format %.3f $v] V ($got, expect $exp)"
        if {$got ne $exp} { lappend bad "inputs [lindex $row 0]: $o=[format %.2f $v] V expected $exp" }
        incr j
    }
    incr r
}
close $rep
if {[llength $bad]} { puts "SIM $cell $corner: FAIL [join $bad {; }]"; exit 1 }
puts "SIM $cell $corner: [llength $rows] vector(s) match"
