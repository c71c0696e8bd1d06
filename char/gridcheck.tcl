# Check: every table is 7x7 (7 for passive power; constraint tables of the sequential cells
# 2x2, char/seqbench.tcl), and each cell's table grids are
# identical in every corner file.   tclsh char/gridcheck.tcl LIB1.lib LIB2.lib ...
# One line per cell "PASS grid CELL ..." / "FAIL grid CELL ..."; exit 1 on a failure.
source [file dirname [info script]]/common.tcl
if {[llength $argv] < 2} { char::die "usage: gridcheck.tcl LIB.lib LIB.lib..." }
set G {}; set cons 0
foreach f $argv {
    if {[catch {char::readfile $f} t]} { char::die $t }
    set cell ""
    foreach line [split $t \n] {
        if {[regexp {^  cell \(([^)]+)\)} $line -> cell]} { dict set G $cell $f {}; continue }
        # constraint tables of sequential cells (char/seqlib.tcl) are on the 2x2 grid
        if {[regexp {^\s+(\S+) \((\S+)\) \{} $line -> - tmpl]} { set cons [string match constraint_template_* $tmpl] }
        if {$cell ne "" && [regexp {index_([12]) \("([^"]*)"\)} $line -> i v]} {
            set l [dict get $G $cell $f]; lappend l "[expr {$cons ? "c" : ""}]$i:$v"; dict set G $cell $f $l
        }
    }
}
set bad 0
# issue 52: every cell of cells/ (char::cells, level shifters aside: their own Liberty) must be in
# the files; one the files all lack would otherwise drop out of the check
foreach cell [char::cells] {
    if {![dict exists $G $cell]} { puts "FAIL grid $cell: in none of the [llength $argv] Liberty files"; set bad 1 }
}
dict for {cell per} $G {
    # cells without tables (tie, tap, fill, decap) have no grid to compare
    if {![llength [join [dict values $per]]]} continue
    set msg {}
    if {[dict size $per] != [llength $argv]} { lappend msg "present in [dict size $per] of [llength $argv] files" }
    set ref [lindex [dict values $per] 0]
    dict for {f idx} $per {
        if {$idx ne $ref} { lappend msg "grids in $f differ from [lindex [dict keys $per] 0]" }
        foreach x $idx {
            set np [llength [split [lindex [split $x :] 1] ,]]
            set want [expr {[string index $x 0] eq "c" ? 2 : 7}]
            if {$np != $want} { lappend msg "axis of $np points in $f" }
        }
    }
    set msg [lsort -unique $msg]
    if {[llength $msg]} { puts "FAIL grid $cell: [join $msg {; }]"; set bad 1 } \
    else { puts "PASS grid $cell: [llength $ref] axes of 7 points (2 on constraint tables), identical in [dict size $per] corners" }
}
exit $bad
