# A committed report (docs/*.md) against its regeneration, line by line (issue 22).
# The comparison is a count of differing lines: 0 passes, anything else fails.
#   tclsh flow/mdcmp.tcl COMMITTED REGENERATED [NAME]
#       one line: "PASS NAME equals its regeneration (...)" exit 0, or "FAIL NAME differs from
#       REGENERATED: N differing lines, first at line L: committed '...' regenerated '...'" exit 1
#       (NAME defaults to COMMITTED; a missing file fails naming it)
#   tclsh flow/mdcmp.tcl -verdict N          exit 0 when N differing lines pass, else 1 (boundary test)
#   tclsh flow/mdcmp.tcl -count A B          prints the number of differing lines of two files
#   tclsh flow/mdcmp.tcl -damage IN OUT RE   OUT = IN with the last figure of the first line matching
#       the regular expression RE changed (its last digit + 1, mod 10); prints "line L: old -> new"
namespace eval mdcmp {}
proc mdcmp::slurp {p} { set f [open $p rb]; set s [read $f]; close $f; return $s }
# differing lines of two texts: {count first-line-number committed-line regenerated-line}
# (lines compared by position; a line present on one side only counts as differing)
proc mdcmp::diff {a b} {
    set la [split $a \n]; set lb [split $b \n]
    set n 0; set first {}
    set m [expr {max([llength $la], [llength $lb])}]
    for {set i 0} {$i < $m} {incr i} {
        set x "<no line>"; set y "<no line>"
        if {$i < [llength $la]} { set x [lindex $la $i] }
        if {$i < [llength $lb]} { set y [lindex $lb $i] }
        if {$i >= [llength $la] || $i >= [llength $lb] || $x ne $y} {
            incr n
            if {$first eq ""} { set first [list [expr {$i + 1}] $x $y] }
        }
    }
    return [list $n {*}$first]
}
# the gate: a report passes only with no differing line
proc mdcmp::verdict {n} { return [expr {$n == 0}] }
# the two lines from a little before their first differing character, at most 100 characters each
proc mdcmp::excerpt {x y} {
    set p 0
    while {$p < [string length $x] && $p < [string length $y] && [string index $x $p] eq [string index $y $p]} { incr p }
    set a [expr {max(0, $p - 40)}]
    return [lmap s [list $x $y] {
        set t [string range $s $a [expr {$a + 99}]]
        if {$a > 0} { set t "...$t" }
        if {[string length $s] > $a + 100} { append t "..." }
        set t
    }]
}
proc mdcmp::compare {committed regen {name ""}} {
    if {$name eq ""} { set name $committed }
    foreach p [list $committed $regen] { if {![file isfile $p]} { return [list 0 "FAIL $name: $p missing"] } }
    lassign [mdcmp::diff [mdcmp::slurp $committed] [mdcmp::slurp $regen]] n l x y
    if {[mdcmp::verdict $n]} { return [list 1 "PASS $name equals its regeneration ($regen)"] }
    lassign [mdcmp::excerpt $x $y] ex ey
    return [list 0 "FAIL $name differs from its regeneration $regen: $n differing line(s), first at line $l: committed '$ex' regenerated '$ey'"]
}
# change the last figure of the first line matching re: its last digit + 1 (mod 10)
proc mdcmp::damage {in out re} {
    set lines [split [mdcmp::slurp $in] \n]
    set i [lsearch -regexp $lines $re]
    if {$i < 0} { error "no line of $in matches '$re'" }
    set l [lindex $lines $i]
    if {![regexp -indices {.*[0-9]} $l r]} { error "line [expr {$i + 1}] of $in has no figure" }
    set k [lindex $r 1]
    set d [string index $l $k]
    set new [string replace $l $k $k [expr {($d + 1) % 10}]]
    set f [open $out wb]; puts -nonewline $f [join [lreplace $lines $i $i $new] \n]; close $f
    return "line [expr {$i + 1}]: '$l' -> '$new'"
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        -verdict { exit [expr {[mdcmp::verdict [lindex $argv 1]] ? 0 : 1}] }
        -count { puts [lindex [mdcmp::diff [mdcmp::slurp [lindex $argv 1]] [mdcmp::slurp [lindex $argv 2]]] 0]; exit 0 }
        -damage {
            if {[catch {mdcmp::damage {*}[lrange $argv 1 3]} r]} { puts stderr "mdcmp: $r"; exit 2 }
            puts $r; exit 0
        }
        default {
            lassign [mdcmp::compare {*}$argv] ok line
            puts $line; exit [expr {$ok ? 0 : 1}]
        }
    }
}
