# Damage tests of the independent Liberty bench (issue 23): each damage is planted in a COPY of
# the Liberty (build/damage_indep/, never lib/ or build/lib/) and judged by `indep.tcl check`
# with the measurements already made (build/indep/<corner>/<cell>.meas, no simulation); the
# damage must turn the touched comparison from PASS (undamaged control) to FAIL, naming the cell.
#   tclsh tests/damage_indep.tcl      its PLAN line, then PASS/FAIL lines; exit 1 when a damage is missed
set root [file normalize [file dirname [info script]]/..]
set ::indep_lib_only 1
source $root/indep/indep.tcl
source $root/indep/report.tcl
cd $root
set scratch build/damage_indep
file mkdir $scratch
set nbad 0
# the undamaged corners function_changed_slow must keep passing (damage 3)
set slow_also {typ fast}
# one line per damage (7: below), one per undamaged corner of the slow-only damage, the control
puts "PLAN [expr {7 + [llength $slow_also] + 1}]"
proc out {l} { puts $l; if {[string match FAIL* $l]} { incr ::nbad } }
proc libfor {corner ls} {
    set pat [expr {$ls ? "dotaper_ls_hv_${corner}_*.lib" : "dotaper_hv_${corner}_*.lib"}]
    set dirs {build/lib lib}
    if {[info exists ::env(INDEP_LIBDIR)] && $::env(INDEP_LIBDIR) ne ""} { set dirs [linsert $dirs 0 $::env(INDEP_LIBDIR)] }
    foreach d $dirs {
        foreach f [lsort [concat [glob -nocomplain $d/$pat] [glob -nocomplain $d/$pat.gz]]] { return $f }
    }
    error "no Liberty for $corner"
}
# the text span {start end} of the group opened by the first match of RE at or after FROM
proc group {t re from} {
    if {![regexp -indices -start $from $re $t m]} { return "" }
    set i [string first "\{" $t [lindex $m 0]]
    set depth 0
    for {set j $i} {$j < [string length $t]} {incr j} {
        set ch [string index $t $j]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} { return [list [lindex $m 0] $j] } }
    }
    error "unbalanced group at [lindex $m 0]"
}
proc cellspan {t cell} {
    set s [group $t "cell \\($cell\\) \\x7b" 0]
    if {$s eq ""} { error "cell $cell not in the Liberty" }
    return $s
}
# replace within span S of text T via command CMD (called with the span's text)
proc edit {tv s cmd} {
    upvar $tv t
    lassign $s a b
    set new [{*}$cmd [string range $t $a $b]]
    set t [string replace $t $a $b $new]
}
proc scalevalues {k g} {
    # every number inside values ( ... ) times k
    regexp -indices {values \(.*?\);} $g m
    lassign $m a b
    set v [string range $g $a $b]
    set v2 [regsub -all {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $v "\[expr {&*$k}\]"]
    set v2 [subst -nobackslashes -novariables $v2]
    return [string replace $g $a $b $v2]
}
# the check's lines for CELL CORNER against Liberty LIB
proc check {lib cell corner} {
    set meas build/indep/$corner/$cell.meas
    if {![file exists $meas]} { error "no measurements $meas (run make indep or tests/indep.sh first)" }
    set rc [catch {exec tclsh indep/indep.tcl check $lib $cell $corner $meas} o]
    return [split $o \n]
}
# the lines of a check output matching type TYPE and where-pattern PAT
proc lines {ls type cell pat} {
    lmap l $ls { expr {[regexp "^(PASS|FAIL) $type $cell \\S+ $pat" $l] ? $l : [continue]} }
}
# one damage: name, tag (fault id or ""), cell, corner, ls, editor command on the cell span,
# entry type and where-pattern of the comparisons it must turn to FAIL, the undamaged corners
# that must keep passing; one line for the damage, one per undamaged corner
proc damage {name tag cell corner ls cmd type pat {also {}}} {
    set src [libfor $corner $ls]
    set t [libread::text $src]
    set control [check $src $cell $corner]
    set cl [lines $control $type $cell $pat]
    set tg [expr {$tag eq "" ? "" : "\[fault $tag\] "}]
    if {![llength $cl] || [llength [lsearch -all -inline -glob $cl FAIL*]]} {
        out "FAIL damage_indep $name: the undamaged control of $cell $corner does not pass $type $pat ([llength $cl] lines: [lindex $cl 0])"
    } else {
        set s [cellspan $t $cell]
        edit t $s $cmd
        set f $::scratch/[file rootname [file tail [string map {.gz ""} $src]]].$name.lib
        set fd [open $f w]; puts -nonewline $fd $t; close $fd
        set dl [lines [check $f $cell $corner] $type $cell $pat]
        set caught [lsearch -all -inline -glob $dl FAIL*]
        if {[llength $caught]} {
            out "PASS ${tg}damage_indep $name: caught on $cell $corner ([llength $caught] of [llength $dl] $type lines FAIL, control [llength $cl] PASS): [lindex $caught 0]"
        } else {
            out "FAIL ${tg}damage_indep $name: $cell $corner not caught ([llength $dl] $type lines, none FAIL)"
        }
    }
    # the other corners of a one-corner damage keep passing (their Liberty is untouched)
    foreach k $also {
        set ol [lines [check [libfor $k $ls] $cell $k] $type $cell $pat]
        if {[llength $ol] && ![llength [lsearch -all -inline -glob $ol FAIL*]]} {
            out "PASS ${tg}damage_indep $name: $cell $k (undamaged corner) still passes $type"
        } else { out "FAIL ${tg}damage_indep $name: $cell $k (undamaged corner) does not pass $type" }
    }
}
# 1. a transition table x2 on the cell's SECOND arc (nand2_hv_1: B->Y)
damage transition_doubled liberty_transition_doubled dotaper_nand2_hv_1 typ 0 [list apply {{g} {
    set s1 [group $g {timing \(\) \{} 0]
    set s2 [group $g {timing \(\) \{} [lindex $s1 1]]
    lassign $s2 a b
    set tg [string range $g $a $b]
    set r [group $tg {rise_transition \(} 0]
    set tg [string replace $tg [lindex $r 0] [lindex $r 1] [scalevalues 2 [string range $tg [lindex $r 0] [lindex $r 1]]]]
    return [string replace $g $a $b $tg]
}}] rise_transition {B->Y}
# 2. timing_sense of an arc flipped (nand2_hv_1 A->Y: negative_unate -> positive_unate)
damage sense_flipped liberty_sense_flipped dotaper_nand2_hv_1 typ 0 [list apply {{g} {
    regsub {timing_sense : negative_unate;} $g {timing_sense : positive_unate;} g
    return $g
}}] timing_sense {A->Y}
# 3. a function changed in the slow corner only (nand2_hv_1: (!B|!A) -> (!B&!A))
damage function_changed_slow liberty_function_changed dotaper_nand2_hv_1 slow 0 [list apply {{g} {
    regsub {function : "\(!B\|!A\)";} $g {function : "(!B\&!A)";} g
    return $g
}}] function {Y} $slow_also
# 4. max_capacitance x10 (inv_hv_1 Y)
damage max_capacitance_x10 liberty_min_for_max dotaper_inv_hv_1 typ 0 [list apply {{g} {
    regexp {max_capacitance : ([0-9.eE+-]+);} $g -> v
    regsub {max_capacitance : [0-9.eE+-]+;} $g "max_capacitance : [expr {$v*10}];" g
    return $g
}}] max_capacitance {Y}
# 5. an input capacitance x2 on a cell's second input pin (the first cell whose second pin passes)
set capcell ""
foreach c {dotaper_nand2_hv_1 dotaper_nor2_hv_1 dotaper_mux2_hv dotaper_xor2_hv_1 dotaper_a21oi_hv_1 dotaper_and2_hv_1 dotaper_or2_hv_1 dotaper_dfrbp_hv_1 dotaper_dlhq_hv_1 dotaper_dlclkp_hv_1} {
    if {![file exists build/indep/typ/$c.meas]} continue
    set pins [lmap p [ind::pins [ind::cellgroup [ind::lib [libfor typ 0]] $c]] { expr {[ind::attr $p direction] eq "input" ? [ind::name $p] : [continue]} }]
    set p2 [lindex $pins 1]
    if {$p2 eq ""} continue
    set cl [lines [check [libfor typ 0] $c typ] rise_capacitance $c "$p2 "]
    if {[llength $cl] && ![llength [lsearch -all -inline -glob $cl FAIL*]]} { set capcell [list $c $p2]; break }
}
if {$capcell eq ""} {
    out "FAIL \[fault liberty_cap_changed\] damage_indep cap_changed: no cell whose second input pin passes rise_capacitance in the control (the bench and the Liberty disagree on every candidate: see tests/indep.sh NOTE lines)"
} else {
    lassign $capcell c p2
    damage cap_changed liberty_cap_changed $c typ 0 [list apply {{p g} {
        set s [group $g "pin \\($p\\) \\x7b" 0]
        lassign $s a b
        set pg [string range $g $a $b]
        foreach k {capacitance rise_capacitance fall_capacitance} {
            if {[regexp "\\m$k : (\[0-9.eE+-\]+);" $pg -> v]} { regsub "\\m$k : \[0-9.eE+-\]+;" $pg "$k : [expr {$v*2}];" pg }
        }
        return [string replace $g $a $b $pg]
    }} $p2] rise_capacitance "$p2 "
}
# 6. a level shifter's related_power_pin swapped (lsup_hv_1: A VDDL <-> Y VDD); no brief id
damage ls_related_power_swapped "" dotaper_lsup_hv_1 typ 1 [list apply {{g} {
    foreach {p from to} {A VDDL VDD Y VDD VDDL} {
        set s [group $g "pin \\($p\\) \\x7b" 0]
        lassign $s a b
        set pg [string range $g $a $b]
        regsub "related_power_pin : \"?$from\"?;" $pg "related_power_pin : $to;" pg
        set g [string replace $g $a $b $pg]
    }
    return $g
}}] related_power_pin {Y }
# 7. issue 39: every cell_rise table's last row (the largest input slew) x0.7 in a whole-library copy
#    of the typ Liberty; every cell with a cell_rise table must show an entry of it out of tolerance
#    that is neither noted nor open nor known (ind::noted, ind::open, indep/known.tsv): the bench
#    samples every row of every table, and no class excuses a whole slew row
proc lastrow {k g} {
    set out ""; set from 0
    while {[regexp -indices -start $from {cell_rise \(} $g m]} {
        set sp [group $g {cell_rise \(} [lindex $m 0]]
        lassign $sp a b
        set tg [string range $g $a $b]
        regexp -indices {values \((.*?)\);} $tg -> vi
        lassign $vi va vb
        set rows [regexp -all -inline {"[^"]*"} [string range $tg $va $vb]]
        set last [lindex $rows end]
        set new "\"[join [lmap x [split [string trim $last \"] ,] { format %.6g [expr {[string trim $x]*$k}] }] {, }]\""
        set p [string last $last [string range $tg $va $vb]]
        set tg [string replace $tg [expr {$va+$p}] [expr {$va+$p+[string length $last]-1}] $new]
        set g [string replace $g $a $b $tg]
        set from [expr {$a + [string length $tg]}]
    }
    return $g
}
set src [libfor typ 0]
set t [libread::text $src]
set cells [lmap c [regexp -all -inline {\n  cell \(([^)]+)\)} $t] { expr {[string match "dotaper_*" $c] ? $c : [continue]} }]
set withrise {}; set caught {}; set missed {}
foreach c $cells {
    set s [cellspan $t $c]
    if {![string match "*cell_rise (*" [string range $t {*}$s]]} continue
    lappend withrise $c
    edit t $s [list lastrow 0.7]
}
set f $scratch/[file rootname [file tail [string map {.gz ""} $src]]].lastrow07.lib
set fd [open $f w]; puts -nonewline $fd $t; close $fd
set known [ind::known]
foreach c $withrise {
    set fdc [open $scratch/lastrow_$c.txt w]; puts $fdc [join [check $f $c typ] \n]; close $fdc
    set bad 0
    foreach r [rep::parse $scratch/lastrow_$c.txt] {
        if {[dict get $r v] eq "FAIL" && [dict get $r type] eq "cell_rise" && [rep::openclass $r $ind::open] < 0 && [rep::knownidx $r $known] < 0} { set bad 1; break }
    }
    if {$bad} { lappend caught $c } else { lappend missed $c }
}
if {[llength $withrise] && ![llength $missed]} {
    out "PASS damage_indep cell_rise 2.4 ns row x0.7 (typ, whole library): caught on every one of [llength $withrise] cells with a cell_rise table (an entry out of tolerance, not noted, open or known)"
} else {
    out "FAIL damage_indep cell_rise 2.4 ns row x0.7 (typ, whole library): not caught on [llength $missed] of [llength $withrise] cells: [join [lrange $missed 0 5] {, }]"
}
# 8. the undamaged control: a verbatim copy judges exactly as the original
set src [libfor typ 0]
set f $scratch/control.lib
set fd [open $f w]; puts -nonewline $fd [libread::text $src]; close $fd
set same 1; set n 0; set why {}
foreach c {dotaper_nand2_hv_1 dotaper_inv_hv_1} {
    set a [check $src $c typ]; set b [check $f $c typ]
    incr n [llength $a]
    if {$a ne $b} { set same 0; lappend why "$c typ judged otherwise than the original" }
    set fails [lsearch -all -inline -regexp $b {^FAIL (rise_transition|timing_sense|function|max_capacitance) }]
    if {[llength $fails]} { set same 0; lappend why "$c typ: [lindex $fails 0]" }
}
if {$same} { out "PASS damage_indep control: an undamaged copy of [file tail $src] judges all $n comparisons of dotaper_nand2_hv_1 and dotaper_inv_hv_1 at typ as the original, and passes every transition, timing_sense, function and max_capacitance entry" } \
else { out "FAIL damage_indep control: the undamaged copy does not judge as the original or does not pass: [join $why {; }]" }
exit [expr {$nbad ? 1 : 0}]
