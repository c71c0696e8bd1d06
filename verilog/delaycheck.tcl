# The Verilog models' path delays against the Liberty (issue 42): every specify path of every
# module of VERILOG, in its typ branch and its DOTAPER_SLOW branch, must carry the cell_rise and
# cell_fall of its Liberty arc (same related pin, pin, edge/timing type and `when`) at the point the
# module states in its "path delays" comment (on the table grid), as the Liberty prints them
# (within vd::tol relative: 6 significant digits); an arc with one table (clear, preset) gives that
# number for both. Fails, naming the cell, on a zero, a swapped rise/fall, a number off, a path
# with no Liberty arc and a Liberty arc with no path; the cells are those with arcs in either
# Liberty and those with specify paths in VERILOG together, so a Liberty (or a Verilog file) short
# by whole cells fails naming each (issue 52).
#   tclsh verilog/delaycheck.tcl VERILOG TYP.lib SLOW.lib   one PASS/FAIL line per cell with arcs,
#                                                           exit 1 on a FAIL, 2 on bad input
source [file dirname [info script]]/../flow/libread.tcl
namespace eval vd { variable tol 1e-5 }
# a specify number x against the Liberty value l: equal within the Liberty's rounding, never zero
proc vd::same {x l} {
    variable tol
    expr {$x != 0 && $l != 0 && abs($x - $l) <= $tol*abs($l)}
}
proc vd::attr {g k} { expr {[dict exists $g attrs $k] ? [dict get $g attrs $k] : ""} }
proc vd::kids {g type} { lmap c [dict get $g groups] { expr {[dict get $c type] eq $type ? $c : [continue]} } }
proc vd::nums {s} { regexp -all -inline {[-+0-9.eE]+} $s }
# the Liberty arcs of every cell: cell -> list of {in out type when rise fall} at slew S, load L
proc vd::libarcs {f} {
    set lib [libread::file $f]
    set out {}
    foreach c [vd::kids $lib cell] {
        set cell [lindex [dict get $c args] 0]
        set arcs {}
        foreach p [vd::kids $c pin] {
            set pin [lindex [dict get $p args] 0]
            foreach t [vd::kids $p timing] {
                set tabs {}
                foreach k {cell_rise cell_fall} {
                    set g [vd::kids $t $k]
                    if {[llength $g]} {
                        set g [lindex $g 0]
                        dict set tabs $k [list [vd::nums [vd::attr $g index_1]] [vd::nums [vd::attr $g index_2]] [vd::nums [vd::attr $g values]]]
                    }
                }
                if {![dict size $tabs]} continue
                lappend arcs [list [vd::attr $t related_pin] $pin [vd::attr $t timing_type] [vd::attr $t when] $tabs]
            }
        }
        dict set out $cell $arcs
    }
    return $out
}
# value of table {i1 i2 values} at grid point (s, c), or error
proc vd::at {tab s c} {
    lassign $tab i1 i2 v
    set i [lsearch -real $i1 $s]; set j [lsearch -real $i2 $c]
    if {$i < 0 || $j < 0} { error "point ($s ns, $c pF) not on the table grid" }
    return [lindex $v [expr {$i*[llength $i2] + $j}]]
}
# the modules of a Verilog file: module -> {point {s c} typ {paths} slow {paths}}; a path is
# {in out edge cond rise fall}
proc vd::modules {f} {
    set fd [open $f]; set t [read $fd]; close $fd
    set out {}
    # (one piece per module: Tcl's regexp takes the greediness of a whole expression from its first
    #  quantifier, so the file is cut at each endmodule first)
    foreach piece [split [string map [list "\nendmodule" "\x01"] $t] "\x01"] {
        if {![regexp {\nmodule (\w+) \(} $piece -> name]} continue
        set body $piece
        set i [string first "\n    specify\n" $body]; set j [string first "endspecify" $body]
        if {$i < 0 || $j < 0} continue
        set sp [string range $body $i $j]
        set pt {}
        regexp {path delays \(ns\): .* at input slew ([0-9.]+) ns, load ([0-9.]+) pF} $body -> s c
        if {[info exists s]} { set pt [list $s $c]; unset s c }
        set m [dict create point $pt typ {} slow {} none {}]
        set br ""
        foreach l [split $sp \n] {
            set l [string trim $l]
            if {$l eq "`ifdef DOTAPER_SLOW"} { if {$br eq ""} { set br slow }; continue }
            if {$l eq "`else" && $br eq "slow"} { set br typ; continue }
            if {$l eq "`endif" && $br eq "typ"} { set br done; continue }
            if {[regexp {^(?:if \((.*)\) )?\((posedge |negedge )?(\w+) [-+]?=> \(?(\w+)(?: [-+]?: \w+\))?\) = \(([^,]+), ([^)]+)\);$} $l -> cond edge in o r f]} {
                set key [expr {$br in {slow typ} ? $br : "none"}]
                dict lappend m $key [list $in $o [string trim $edge] $cond [string trim $r] [string trim $f]]
            }
        }
        dict set out $name $m
    }
    return $out
}
proc vd::norm {c} { string map {" " "" "&&" "&" "||" "|" "~" "!"} $c }
if {[info exists ::gates_only]} return
lassign $argv vf tl sl
if {$sl eq ""} { puts stderr "usage: delaycheck.tcl VERILOG TYP.lib SLOW.lib"; exit 2 }
foreach f [list $vf $tl $sl] { if {![file readable $f]} { puts stderr "delaycheck: cannot read $f"; exit 2 } }
set mods [vd::modules $vf]
set L [dict create typ [vd::libarcs $tl] slow [vd::libarcs $sl]]
set bad 0; set ncell 0; set npath 0
# the cells: those with arcs in either Liberty and those with specify paths in the Verilog together
# (issue 52: taken from the typ Liberty alone, a Liberty short by whole cells shrank the check)
set withpaths [lmap c [dict keys $mods] { set m [dict get $mods $c]; expr {[llength [concat [dict get $m typ] [dict get $m slow] [dict get $m none]]] ? $c : [continue]} }]
set witharcs {}
foreach k {typ slow} { dict for {c a} [dict get $L $k] { if {[llength $a] && $c ni $witharcs} { lappend witharcs $c } } }
foreach cell [lsort -unique [concat $witharcs $withpaths]] {
    set arcs [expr {[dict exists $L typ $cell] ? [dict get $L typ $cell] : {}}]
    incr ncell
    set why {}
    if {$cell ni $witharcs} {
        set m [dict get $mods $cell]
        puts "FAIL vdelay $cell: [llength [dict get $m typ]] typ and [llength [dict get $m slow]] slow specify paths in $vf, no Liberty arc (the Liberty files have no arc of this cell)"; incr bad; continue
    }
    if {![dict exists $mods $cell]} { puts "FAIL vdelay $cell: no specify block in $vf, the Liberty has [llength $arcs] arcs"; incr bad; continue }
    set m [dict get $mods $cell]
    if {[llength [dict get $m none]]} { lappend why "[llength [dict get $m none]] path(s) outside the typ/slow branches" }
    lassign [dict get $m point] s c
    if {$s eq ""} { lappend why "no stated point (path delays comment)" }
    foreach k {typ slow} {
        if {$s eq ""} break
        set la [expr {[dict exists $L $k $cell] ? [dict get $L $k $cell] : {}}]
        set used {}
        foreach p [dict get $m $k] {
            lassign $p in o edge cond r f
            incr npath
            set hit {}
            set i 0
            foreach a $la {
                lassign $a ain aout atype awhen tabs
                set tok [expr {$edge eq "posedge" ? $atype eq "rising_edge" : $atype in {combinational clear preset ""}}]
                if {$ain eq $in && $aout eq $o && $tok && [vd::norm $awhen] eq [vd::norm $cond]} { lappend hit $i }
                incr i
            }
            if {[llength $hit] != 1} { lappend why "$k ($in->$o[expr {$cond ne "" ? " if $cond" : ""}]): [llength $hit] Liberty arcs match"; continue }
            lappend used [lindex $hit 0]
            set tabs [lindex $la [lindex $hit 0] 4]
            if {[catch {
                set lr [expr {[dict exists $tabs cell_rise] ? [vd::at [dict get $tabs cell_rise] $s $c] : [vd::at [dict get $tabs cell_fall] $s $c]}]
                set lf [expr {[dict exists $tabs cell_fall] ? [vd::at [dict get $tabs cell_fall] $s $c] : [vd::at [dict get $tabs cell_rise] $s $c]}]
            } e]} { lappend why "$k $in->$o: $e"; continue }
            if {![string is double -strict $r] || ![string is double -strict $f]} { lappend why "$k $in->$o: ($r, $f) not numbers"; continue }
            if {![vd::same $r $lr] || ![vd::same $f $lf]} {
                set sw [expr {[vd::same $r $lf] && [vd::same $f $lr] ? " (rise and fall swapped)" : ($r == 0 || $f == 0 ? " (a zero delay)" : "")}]
                lappend why "$k $in->$o[expr {$cond ne "" ? " if $cond" : ""}]: ($r, $f), Liberty ($lr, $lf)$sw"
            }
        }
        for {set i 0} {$i < [llength $la]} {incr i} {
            if {$i ni $used} { lassign [lindex $la $i] ain aout atype awhen; lappend why "$k: Liberty arc $ain->$aout $atype[expr {$awhen ne "" ? " when $awhen" : ""}] has no path" }
        }
    }
    if {[llength $why]} { puts "FAIL vdelay $cell: [llength $why] fault(s): [join [lrange $why 0 3] {; }][expr {[llength $why] > 4 ? " ..." : ""}]"; incr bad } \
    else { puts "PASS vdelay $cell: [llength [dict get $m typ]] path(s) at typ and slow carry the Liberty's delays at $s ns, $c pF" }
}
if {!$ncell} { puts "FAIL vdelay: no cell with a timing arc in $tl or $sl, nor a specify path in $vf"; exit 1 }
# the last line: the verdict of the whole file (tests/stamps.sh shows it)
if {$bad} { puts "FAIL vdelay: $bad of $ncell cells with timing arcs have paths whose delays are not the Liberty's (above)"; exit 1 }
puts "vdelay: all $ncell cells with timing arcs or specify paths: $npath paths (typ and slow) carry the Liberty's delays"
