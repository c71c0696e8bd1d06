# indep/lib.tcl: what the independent bench reads from a Liberty file (issue 23).
# The parser is flow/libread.tcl (syntax only); everything else here is the bench's own:
# table lookup with our own bilinear interpolation, the sample points, the boolean function
# evaluator, the cell's truth table (.tt) and sequential description (.seq).
source [file dirname [info script]]/../flow/libread.tcl
source [file dirname [info script]]/../tech/template.tcl

namespace eval ind {
    variable root [file normalize [file dirname [info script]]/..]
    variable libcache {}
}
proc ind::readf {f} { set fd [open $f]; set t [read $fd]; close $fd; return $t }
proc ind::writef {f t} { set fd [open $f.tmp[pid] w]; puts -nonewline $fd $t; close $fd; file rename -force $f.tmp[pid] $f }

# corner -> {model section, VDD, temperature} (tech/template.tcl)
proc ind::corner {c} {
    if {![dict exists $::tpl::corners $c]} { error "unknown corner '$c' (known: [dict keys $::tpl::corners])" }
    return [dict get $::tpl::corners $c]
}
proc ind::is_ls {cell} { return [regexp {^dotaper_ls(up|dn)_} $cell] }
# the Liberty of CELL at CORNER as the build makes it (build/lib) or else the committed one (lib/)
proc ind::libfile {cell corner} {
    variable root
    set pat [expr {[is_ls $cell] ? "dotaper_ls_hv_${corner}_*.lib" : "dotaper_hv_${corner}_*.lib"}]
    foreach d [list $root/build/lib $root/lib] {
        set f [lsort [glob -nocomplain -directory $d $pat]]
        if {[llength $f]} { return [lindex $f 0] }
        set f [lsort [glob -nocomplain -directory $d $pat.gz]]
        if {[llength $f]} { return [lindex $f 0] }
    }
    error "no Liberty for $cell at $corner"
}
proc ind::lib {f} {
    variable libcache
    if {![dict exists $libcache $f]} { dict set libcache $f [libread::file $f] }
    return [dict get $libcache $f]
}
proc ind::cellgroup {lib cell} {
    foreach c [libread::kids $lib cell] { if {[lindex [dict get $c args] 0] eq $cell} { return $c } }
    error "cell $cell not in the Liberty"
}
proc ind::attr {g n {d ""}} { libread::attr $g $n $d }
proc ind::name {g} { lindex [dict get $g args] 0 }
proc ind::pins {cg} { libread::kids $cg pin }
proc ind::pin {cg p} {
    foreach g [pins $cg] { if {[name $g] eq $p} { return $g } }
    return ""
}
# voltage of a supply named in the library's voltage_map
proc ind::vmap {lib name} {
    foreach a [ind::attr $lib voltage_map] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    return ""
}

# ---- tables: {i1 i2 rows}; our own interpolation (linear in each variable, end segments extrapolated)
proc ind::table {lib t} { libread::table $lib $t }
proc ind::seg {xs x} {
    set n [llength $xs]
    for {set k 0} {$k < $n-2} {incr k} { if {$x <= [lindex $xs [expr {$k+1}]]} break }
    return $k
}
proc ind::lerp1 {xs ys x} {
    if {[llength $xs] == 1} { return [lindex $ys 0] }
    set k [seg $xs $x]
    set x0 [lindex $xs $k]; set x1 [lindex $xs $k+1]
    set u [expr {($x - $x0)/double($x1 - $x0)}]
    return [expr {(1-$u)*[lindex $ys $k] + $u*[lindex $ys $k+1]}]
}
# bilinear: the four corners of the cell around (a, b), weights (1-u)(1-v) ...
proc ind::bilin {tab a b} {
    lassign $tab i1 i2 rows
    if {![llength $i2] || [llength $rows] == 1 && [llength $i1] > 1 && [llength [lindex $rows 0]] == [llength $i1]} {
        return [lerp1 $i1 [lindex $rows 0] $a]
    }
    if {[llength $i1] <= 1} { return [lerp1 $i2 [lindex $rows 0] $b] }
    set k [seg $i1 $a]; set l [seg $i2 $b]
    set u [expr {($a - [lindex $i1 $k])/double([lindex $i1 $k+1] - [lindex $i1 $k])}]
    set v [expr {($b - [lindex $i2 $l])/double([lindex $i2 $l+1] - [lindex $i2 $l])}]
    set z00 [lindex $rows $k $l]; set z01 [lindex $rows $k $l+1]
    set z10 [lindex $rows $k+1 $l]; set z11 [lindex $rows $k+1 $l+1]
    return [expr {(1-$u)*(1-$v)*$z00 + (1-$u)*$v*$z01 + $u*(1-$v)*$z10 + $u*$v*$z11}]
}
# the sample points of arc number AI of a cell with NA arcs on a table with indexes i1 (slew) and
# i2 (load) (issue 39): together the cell's arcs sample every row and every column of the table at a
# grid point and every slew and every load interval at an off-grid point (40 % into the slew
# interval, 60 % into the load interval). Grid point number j (j = AI, AI + NA, ... below
# max(n1, n2); at least j = AI) lies on slew row j mod n1 and load column (m j + 2) mod n2, off-grid
# point number j (below max(n1, n2) - 1) in slew interval j mod (n1 - 1) and load interval
# (m' j + 1) mod (n2 - 1), m and m' the smallest multipliers from 2 coprime with n2 and n2 - 1 (so
# that rows and columns pair differently). Returns {grid {s c} grid1 {s c} ... off {s c} off1 {s c} ...}
proc ind::coprime {n} { for {set m 2} {$m < $n} {incr m} { set a $m; set b $n; while {$b} { lassign [list $b [expr {$a % $b}]] a b }; if {$a == 1} { return $m } }; return 1 }
proc ind::points {i1 i2 ai {na 1}} {
    set n1 [llength $i1]; set n2 [llength $i2]
    set m [coprime $n2]; set m1 [coprime [expr {$n2-1}]]
    set out {}; set k 0
    for {set j $ai} {$j < max($n1, $n2) || $j == $ai} {incr j $na} {
        lappend out grid[expr {$k ? $k : ""}] [list [lindex $i1 [expr {$j % $n1}]] [lindex $i2 [expr {($m*$j + 2) % $n2}]]]
        incr k
    }
    set k 0
    for {set j $ai} {$j < max($n1, $n2) - 1 || $j == $ai} {incr j $na} {
        set k1 [expr {$j % ($n1-1)}]; set k2 [expr {($m1*$j + 1) % ($n2-1)}]
        set s [expr {0.6*[lindex $i1 $k1] + 0.4*[lindex $i1 $k1+1]}]
        set c [expr {0.4*[lindex $i2 $k2] + 0.6*[lindex $i2 $k2+1]}]
        lappend out off[expr {$k ? $k : ""}] [list [format %.6g $s] [format %.6g $c]]
        incr k
    }
    return $out
}
# the slews of pin group K of a cell with NK such groups on a 1-D slew table (input-pin power):
# together the groups sample every row at a grid slew (j = K, K + NK, ... below n) and every
# interval at its middle (j below n - 1). Returns {grid s grid1 s ... off s off1 s ...}
proc ind::points1 {i1 k {nk 1}} {
    set n [llength $i1]; set out {}
    set q 0
    for {set j $k} {$j < $n || $j == $k} {incr j $nk} { lappend out grid[expr {$q ? $q : ""}] [lindex $i1 [expr {$j % $n}]]; incr q }
    set q 0
    for {set j $k} {$j < $n - 1 || $j == $k} {incr j $nk} {
        set i [expr {$j % ($n-1)}]
        lappend out off[expr {$q ? $q : ""}] [format %.6g [expr {0.5*[lindex $i1 $i] + 0.5*[lindex $i1 $i+1]}]]; incr q
    }
    return $out
}

# ---- boolean functions of the Liberty: ! ' & * | + ^ ( ) 0 1 and pin names; space = and
proc ind::fparse {s} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[!'&*|+^()01]} $s]
    set out {}
    set prev ""
    foreach t $toks {
        # juxtaposition (a b, a (b), a !b) is an and
        if {$prev ne "" && ![regexp {^[!&*|+^(]$} $prev] && [regexp {^([A-Za-z_01(!])} $t]} { lappend out & }
        lappend out $t; set prev $t
    }
    return $out
}
# evaluate expression string S with values dict V (pin -> 0/1)
proc ind::feval {s v} {
    set e ""
    foreach t [fparse $s] {
        switch -- $t {
            ! { append e "!" }
            ' { set e "(!$e)" }
            & - * { append e "&&" }
            | - + { append e "||" }
            ^ { append e "!=" }
            ( - ) - 0 - 1 { append e $t }
            default {
                if {![dict exists $v $t]} { error "function '$s': no value for '$t'" }
                append e [expr {[dict get $v $t] ? 1 : 0}]
            }
        }
    }
    # ' binds to the previous term only; simple cases are enough for our libraries
    return [expr "($e) ? 1 : 0"]
}

# ---- the cell's own description files
proc ind::celldir {cell} { variable root; return $root/cells/$cell }
proc ind::pex {cell} { variable root; return $root/build/cells/$cell/pex.spice }
proc ind::subpins {cell} {
    set t [readf [pex $cell]]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $t -> p]} { error "no subckt $cell in [pex $cell]" }
    return [string trim $p]
}
proc ind::ndev {cell} { regexp -all -line {^X} [readf [pex $cell]] }
# truth table: {ins outs rows} rows = list of {invec outvec}
proc ind::tt {cell} {
    set f [celldir $cell]/$cell.tt
    if {![file exists $f]} { return "" }
    set ls [lmap l [split [readf $f] \n] { set l [string trim $l]; if {$l eq "" || [string index $l 0] eq "#"} continue; set l }]
    if {[string first : [lindex $ls 0]] < 0} {
        # no inputs (tie cells): the header names the outputs, the one row their values
        return [dict create ins {} outs [string trim [lindex $ls 0]] rows [list [list {} [string trim [lindex $ls 1]]]]]
    }
    lassign [split [lindex $ls 0] :] a b
    set ins [string trim $a]; set outs [string trim $b]
    set rows {}
    foreach l [lrange $ls 1 end] {
        lassign [split $l :] a b
        lappend rows [list [string trim $a] [string trim $b]]
    }
    return [dict create ins $ins outs $outs rows $rows]
}
proc ind::ttout {tt vec out} {
    set oi [lsearch -exact [dict get $tt outs] $out]
    foreach r [dict get $tt rows] { if {[join [lindex $r 0] " "] eq $vec} { return [lindex $r 1 $oi] } }
    error "no row $vec"
}
proc ind::seqspec {cell} {
    set f [celldir $cell]/$cell.seq
    if {![file exists $f]} { return "" }
    return [string trim [readf $f]]
}
# the kit model sections a cell's netlist needs: the HV MOS models, and the diode models when it
# holds the antenna diode (dantenna / dpantenna)
proc ind::modlibs {cell sect} {
    set o ".lib cornerMOShv.lib $sect\n"
    if {[regexp {\m(dantenna|dpantenna)\M} [readf [pex $cell]]]} { append o ".lib cornerDIO.lib [string map {mos_ dio_} $sect]\n" }
    return $o
}
