# Committed layouts against the generator's: tclsh flow/gencmp.tcl COMMITTED GENERATED
# Each folder holds <cell>/<cell>.mag (cells/ and the generator's MAGOUT, build/gen/mag). A cell
# differs when its two files differ in any line but Magic's `timestamp <n>` line (the time the
# file was written), compared exactly, in order; when only one folder has it, it differs too
# (a committed cell the generator no longer draws, or a drawn cell that is not committed).
# One line per differing cell, naming it and its first differing line; the last line counts
# them and names them. Exit 0 when no cell differs, 1 otherwise, 2 on bad input.
proc usage {msg} { puts stderr "gencmp: $msg (usage: tclsh flow/gencmp.tcl COMMITTED GENERATED)"; exit 2 }
if {[llength $argv] != 2} { usage "two folders wanted, got [llength $argv] argument(s)" }
lassign $argv ref gen
foreach d [list $ref $gen] { if {![file isdirectory $d]} { usage "no folder $d" } }

# the cells of a folder: <cell>/<cell>.mag
proc cellsof {dir} {
    set l {}
    foreach f [glob -nocomplain -directory $dir */*.mag] {
        set c [file rootname [file tail $f]]
        if {$c eq [file tail [file dirname $f]]} { lappend l $c }
    }
    return [lsort $l]
}
# the lines of a .mag but the timestamp line, each with its line number
proc body {f} {
    set fh [open $f r]; set text [read $fh]; close $fh
    set l {}; set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^timestamp [0-9]+$} $line]} continue
        lappend l [list $n $line]
    }
    return $l
}
proc show {s} { return [expr {[string length $s] > 60 ? "[string range $s 0 59]..." : $s}] }

set rc [cellsof $ref]; set gc [cellsof $gen]
if {![llength $rc]} { usage "no <cell>/<cell>.mag in $ref" }
set all [lsort -unique [concat $rc $gc]]
set bad {}
foreach c $all {
    set fr [file join $ref $c $c.mag]; set fg [file join $gen $c $c.mag]
    if {$c ni $gc} { puts "GEN $c: $fr is not produced by the generator (no $fg)"; lappend bad $c; continue }
    if {$c ni $rc} { puts "GEN $c: the generator draws $fg, which is not committed (no $fr)"; lappend bad $c; continue }
    set a [body $fr]; set b [body $fg]
    set na [llength $a]; set nb [llength $b]
    for {set i 0} {$i < max($na, $nb)} {incr i} {
        lassign [lindex $a $i] la ta; lassign [lindex $b $i] lb tb
        if {$i >= $na || $i >= $nb || $ta ne $tb} break
    }
    if {$i < max($na, $nb)} {
        set wa [expr {$i < $na ? "line $la \"[show $ta]\"" : "end of file"}]
        set wb [expr {$i < $nb ? "line $lb \"[show $tb]\"" : "end of file"}]
        puts "GEN $c: $fr differs from the generator's $fg: committed $wa, generated $wb"
        lappend bad $c
    }
}
if {[llength $bad]} {
    puts "GEN: [llength $bad] of [llength $all] layouts differ from their generator (layout/gen.tcl): [join $bad {, }]"
    exit 1
}
puts "GEN: 0 of [llength $all] layouts differ from their generator (every line but the timestamp)"
exit 0
