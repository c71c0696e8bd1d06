# Liberty group reader for the figures OpenSTA's Tcl API does not expose (internal_power
# groups, leakage values, max_capacitance against the table index, constraint tables).
#   source flow/libread.tcl; set g [libread::file lib/x.lib.gz]
# A group is a dict: type, args (list), attrs (dict name -> value; complex attributes such as
# index_1 ("...") and values ("...", "...") keep their argument list), groups (list of groups).
# Syntax: the Liberty grammar (groups "name (args) { ... }", simple "name : value ;", complex
# "name (args) ;", /* comments */, backslash-newline continuations); errors name the file.
namespace eval libread {}
proc libread::text {f} {
    if {[string match *.gz $f]} { return [exec gzip -dc $f] }
    set fd [open $f]; set t [read $fd]; close $fd; return $t
}
proc libread::file {f} {
    set t [libread::text $f]
    regsub -all {/\*.*?\*/} $t " " t
    regsub -all {\\\n} $t " " t
    set toks [regexp -all -inline {"(?:[^"\\]|\\.)*"|[{}():;,]|[^\s{}():;,"]+} $t]
    set i 0
    set top [libread::parse $toks i $f]
    if {[llength $top] != 1} { error "$f: expected one library group, found [llength $top]" }
    return [lindex $top 0]
}
proc libread::unq {s} { if {[string index $s 0] eq "\""} { return [string range $s 1 end-1] }; return $s }
# parse statements until "}" or the end; returns a list of groups (attributes go to upvar attrs)
proc libread::parse {toks iv f {attrsv ""}} {
    upvar $iv i
    if {$attrsv ne ""} { upvar $attrsv attrs }
    set groups {}
    set n [llength $toks]
    while {$i < $n} {
        set name [lindex $toks $i]
        if {$name eq "\}"} { incr i; return $groups }
        if {$name eq ";"} { incr i; continue }
        set nx [lindex $toks [expr {$i+1}]]
        if {$nx eq ":"} {
            set v [libread::unq [lindex $toks [expr {$i+2}]]]
            set i [expr {$i+3}]
            if {[lindex $toks $i] eq ";"} { incr i }
            if {$attrsv ne ""} { dict set attrs $name $v }
            continue
        }
        if {$nx ne "("} { error "$f: unexpected '$nx' after '$name'" }
        set i [expr {$i+2}]; set args {}
        while {$i < $n && [lindex $toks $i] ne ")"} {
            set a [lindex $toks $i]
            if {$a ne ","} { lappend args [libread::unq $a] }
            incr i
        }
        incr i
        if {[lindex $toks $i] eq "\{"} {
            incr i
            set sub [dict create]
            set kids [libread::parse $toks i $f sub]
            lappend groups [dict create type $name args $args attrs $sub groups $kids]
        } else {
            if {[lindex $toks $i] eq ";"} { incr i }
            if {$attrsv ne ""} {
                # complex attribute; repeated ones (e.g. several values) are kept in order
                if {[dict exists $attrs $name]} { dict lappend attrs $name {*}[list $args] } else { dict set attrs $name [list $args] }
            }
        }
    }
    return $groups
}
proc libread::kids {g type} {
    set o {}
    foreach k [dict get $g groups] { if {[dict get $k type] eq $type} { lappend o $k } }
    return $o
}
proc libread::attr {g name {def ""}} {
    if {[dict exists $g attrs $name]} { return [dict get $g attrs $name] }
    return $def
}
# numbers of a complex attribute (index_1, values): one flat list of doubles
proc libread::nums {g name} {
    set o {}
    foreach a [libread::attr $g $name] { foreach s $a { foreach x [split $s ", "] { if {$x ne ""} { lappend o $x } } } }
    return $o
}
# a table group (cell_rise, rise_transition, rise_constraint, ...) as {index_1 index_2 rows};
# a missing index comes from the library's lu_table_template of the table's template name
proc libread::table {lib t} {
    set i1 [libread::nums $t index_1]; set i2 [libread::nums $t index_2]
    set tpl [lindex [dict get $t args] 0]
    if {(![llength $i1] || ![llength $i2]) && $tpl ne "scalar"} {
        foreach tg [concat [libread::kids $lib lu_table_template] [libread::kids $lib power_lut_template]] {
            if {[lindex [dict get $tg args] 0] eq $tpl} {
                if {![llength $i1]} { set i1 [libread::nums $tg index_1] }
                if {![llength $i2]} { set i2 [libread::nums $tg index_2] }
            }
        }
    }
    set rows {}
    foreach a [libread::attr $t values] { foreach s $a { lappend rows [lmap x [split $s ", "] { if {$x eq ""} continue; set x }] } }
    return [list $i1 $i2 $rows]
}
# linear interpolation (extrapolation at the ends) of ys over xs at x
proc libread::lin {xs ys x} {
    set n [llength $xs]
    if {$n == 1} { return [lindex $ys 0] }
    set k 0
    while {$k < $n-2 && $x > [lindex $xs [expr {$k+1}]]} { incr k }
    set x0 [lindex $xs $k]; set x1 [lindex $xs [expr {$k+1}]]
    set y0 [lindex $ys $k]; set y1 [lindex $ys [expr {$k+1}]]
    return [expr {$y0 + ($y1-$y0)*($x-$x0)/double($x1-$x0)}]
}
# bilinear value of a table at (x1 on index_1, x2 on index_2)
proc libread::at {tab x1 x2} {
    lassign $tab i1 i2 rows
    if {![llength $i2]} { return [libread::lin $i1 [lindex $rows 0] $x1] }
    if {![llength $i1] || [llength $rows] == 1} { return [libread::lin $i2 [lindex $rows 0] $x2] }
    set col {}
    foreach r $rows { lappend col [libread::lin $i2 $r $x2] }
    return [libread::lin $i1 $col $x1]
}
