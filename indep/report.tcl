# indep/report.tcl: verdict summary and docs page of the independent bench (issue 23), from the
# comparison lines of `indep.tcl check` (build/indep/check.txt).
#   tclsh indep/report.tcl summary CHECK.txt NOTED   FAIL lines, NOTE lines (entry types in NOTED),
#                                                    one PASS/SUMMARY line per entry type and corner
#   tclsh indep/report.tcl docs CHECK.txt NOTED      the markdown page (build/docs/indep.md)
# Deterministic: no times, rows in a fixed order, ties kept in check.txt order.
namespace eval rep {
    variable order {cell_rise cell_fall rise_transition fall_transition rise_power fall_power pin_rise_power pin_fall_power
        rise_capacitance fall_capacitance capacitance leakage_power cell_leakage_power setup hold recovery removal
        min_pulse_width min_pulse_width_slow max_capacitance max_transition timing_sense function
        related_power_pin related_ground_pin internal_power timing arc simulation measfile error indep}
    variable corners {typ slow fast}
}
proc rep::parse {f} {
    set fd [open $f]; set t [read $fd]; close $fd
    set out {}
    foreach l [split $t \n] {
        if {[regexp {^(PASS|FAIL) (\S+) (\S+) (\S+) (.*?): lib (.*?) bench (.*) err (\S+) \(tol (\S+)\)$} $l -> v ty cell corner where lib bench err tol]} {
            lappend out [dict create v $v type $ty cell $cell corner $corner where $where lib $lib bench $bench err $err tol $tol line $l]
        } elseif {[regexp {^FAIL } $l]} {
            lappend out [dict create v FAIL type error cell - corner - where $l lib - bench - err - tol - line $l]
        }
    }
    return $out
}
proc rep::groups {recs} {
    variable order
    set g {}
    foreach r $recs { dict lappend g [list [dict get $r type] [dict get $r corner]] $r }
    set keys [lsort -command [list apply {{order a b} {
        set ia [lsearch $order [lindex $a 0]]; set ib [lsearch $order [lindex $b 0]]
        if {$ia < 0} { set ia 999 }; if {$ib < 0} { set ib 999 }
        if {$ia != $ib} { return [expr {$ia - $ib}] }
        if {[lindex $a 0] ne [lindex $b 0]} { return [string compare [lindex $a 0] [lindex $b 0]] }
        set ca [lsearch {typ slow fast} [lindex $a 1]]; set cb [lsearch {typ slow fast} [lindex $b 1]]
        return [expr {$ca - $cb}]
    }} $order] [dict keys $g]]
    return [list $keys $g]
}
# worst numeric |err| of a group: {err record} or {}
proc rep::worst {rs} {
    set best ""; set br ""
    foreach r $rs {
        set e [dict get $r err]
        if {![string is double -strict $e] || [dict get $r type] in {timing_sense function related_power_pin related_ground_pin}} continue
        if {$best eq "" || abs($e) > $best} { set best [expr {abs($e)}]; set br $r }
    }
    if {$best eq ""} { return {} }
    return [list [dict get $br err] $br]
}
# the open class (ind::open of indep/check.tcl) an entry out of tolerance belongs to, or -1
proc rep::openclass {r open} {
    set i 0
    foreach o $open {
        lassign $o types pat lo hi
        if {[dict get $r type] in $types && [string match $pat "[dict get $r cell] [dict get $r where]"]} {
            set e [dict get $r err]
            if {$lo eq "" || ([string is double -strict $e] && $e >= $lo && $e <= $hi)} { return $i }
        }
        incr i
    }
    return -1
}
# the line of indep/known.tsv (ind::known of indep/check.tcl) an entry out of tolerance is, or -1:
# the same entry type, corner, cell and place, its error within ind::known_band of the listed one
proc rep::knownidx {r known} {
    set i 0
    foreach k $known {
        lassign $k ty corner cell where e0
        if {[dict get $r type] eq $ty && [dict get $r corner] eq $corner && [dict get $r cell] eq $cell && [dict get $r where] eq $where} {
            set e [dict get $r err]
            if {[string is double -strict $e] && abs($e - $e0) <= $::ind::known_band} { return $i }
        }
        incr i
    }
    return -1
}
proc rep::summary {f noted {open {}}} {
    lassign [groups [parse $f]] keys g
    set known [ind::known]; set used {}
    foreach k $keys {
        foreach r [dict get $g $k] {
            if {[dict get $r v] ne "FAIL"} continue
            set l [dict get $r line]
            if {[dict get $r type] in $noted} { puts "NOTE [string range $l 5 end]" } \
            elseif {[set oc [openclass $r $open]] >= 0} { puts "NOTE [string range $l 5 end] \[open in issue 23: class [expr {$oc+1}]\]" } \
            elseif {[set ki [knownidx $r $known]] >= 0} { lappend used $ki; puts "NOTE [string range $l 5 end] \[known: indep/known.tsv entry [expr {$ki+1}]\]" } \
            else { puts $l }
        }
    }
    # every listed entry must still be out of tolerance within its band: one line for the list
    set stale {}; set i 0
    foreach k $known {
        if {$i ni $used} { lappend stale "[lindex $k 0] [lindex $k 2] [lindex $k 1] [lindex $k 3] (listed err [lindex $k 4])" }
        incr i
    }
    if {[llength $stale]} {
        puts "FAIL indep known entries: [llength $stale] of [llength $known] in indep/known.tsv no longer out of tolerance within [set ::ind::known_band] of the listed error, or not compared (fix the list): [join [lrange $stale 0 2] {; }][expr {[llength $stale] > 3 ? " ..." : ""}]"
    } else {
        puts "PASS indep known entries: all [llength $known] of indep/known.tsv found out of tolerance as listed"
    }
    foreach k $keys {
        lassign $k ty corner
        set rs [dict get $g $k]
        set n [llength $rs]; set nf 0
        foreach r $rs { if {[dict get $r v] eq "FAIL"} { incr nf } }
        set w [worst $rs]
        set ws [expr {[llength $w] ? "worst err [lindex $w 0] ([dict get [lindex $w 1] cell] [dict get [lindex $w 1] where], tol [dict get [lindex $w 1] tol])" : "exact comparisons"}]
        if {$nf == 0} {
            puts "PASS indep $ty $corner: $n compared, all within tolerance, $ws"
        } else {
            puts "SUMMARY indep $ty $corner: $nf of $n out of tolerance[expr {$ty in $noted ? " (noted for the next issue)" : ""}], $ws"
        }
    }
}
proc rep::docs {f noted {open {}}} {
    lassign [groups [parse $f]] keys g
    puts "# Independent Liberty bench (issue 23)"
    puts ""
    puts "Generated by tests/indep.sh (indep/report.tcl) from build/indep/check.txt: every Liberty entry"
    puts "type of every cell at every corner (typ, slow, fast; the level shifters against"
    puts "lib/dotaper_ls_hv_*.lib) compared with the independent ngspice bench in indep/ (its own decks,"
    puts "stimulus, thresholds and measurements; method and criteria in indep/README.md). Errors are"
    puts "(lib - bench)/|bench| for relative tolerances and lib - bench (ns) for constraints and pulse"
    puts "widths. Tolerances: delay 5 %, transition 10 %, capacitance 5 %, energy 10 %, leakage 20 %,"
    puts "constraints and pulse widths max(25 ps, 10 %); timing_sense, function and supply pins exact;"
    puts "max_capacitance within the load index, transition at max_capacitance and the largest input"
    puts "slew at most max_transition. Entry types marked (next issue) are counted in the figure"
    puts "liberty.indep_out_of_tolerance_count instead of failing. CPU time: build/indep/times.md."
    puts ""
    puts "| entry type | corner | compared | out of tolerance | worst error | where (cell, point) | tolerance |"
    puts "|---|---|---:|---:|---:|---|---:|"
    foreach k $keys {
        lassign $k ty corner
        set rs [dict get $g $k]
        set n [llength $rs]; set nf 0; set firstbad ""
        foreach r $rs {
            if {[dict get $r v] eq "FAIL"} {
                incr nf
                if {$firstbad eq "" && ![string is double -strict [dict get $r err]]} { set firstbad $r }
            }
        }
        set w [worst $rs]
        if {[llength $w]} {
            set r [lindex $w 1]
            set we [lindex $w 0]; set wh "[dict get $r cell] [dict get $r where]"; set tl [dict get $r tol]
        } elseif {$firstbad ne ""} {
            set we "-"; set wh "[dict get $firstbad cell] [dict get $firstbad where]: lib [dict get $firstbad lib], bench [dict get $firstbad bench]"; set tl [dict get $firstbad tol]
        } else {
            set we "-"; set wh "-"; set tl "exact"
        }
        if {[llength $w] && $firstbad ne ""} {
            append wh "; out of range: [dict get $firstbad cell] [dict get $firstbad where], lib [dict get $firstbad lib], bench [dict get $firstbad bench]"
        }
        set wh [string map {| /} $wh]
        puts "| $ty[expr {$ty in $noted ? " (next issue)" : ""}] | $corner | $n | $nf | $we | $wh | $tl |"
    }
    set known [ind::known]
    if {[llength $known]} {
        set kc {}
        foreach k $keys { foreach r [dict get $g $k] {
            if {[dict get $r v] eq "FAIL" && [dict get $r type] ni $noted && [openclass $r $open] < 0 && [knownidx $r $known] >= 0} { dict incr kc [list [dict get $r type] [dict get $r corner]] }
        } }
        puts ""
        puts "Known entries out of tolerance (issue 39: found by sampling every row, column and interval of every table;"
        puts "listed one by one in indep/known.tsv, each within [set ::ind::known_band] of its listed error; noted and counted in the"
        puts "figure, not failed; the Liberty fix they need is in README.md):"
        puts ""
        puts "| entry type | corner | entries | worst listed error |"
        puts "|---|---|---:|---:|"
        set seen {}
        foreach k $known {
            set key [list [lindex $k 0] [lindex $k 1]]
            if {$key in $seen} continue
            lappend seen $key
            set w 0.0; set n 0
            foreach j $known { if {[list [lindex $j 0] [lindex $j 1]] eq $key} { incr n; if {abs([lindex $j 4]) > abs($w)} { set w [lindex $j 4] } } }
            puts "| [lindex $key 0] | [lindex $key 1] | $n | $w |"
        }
    }
    if {[llength $open]} {
        # the open classes: entries out of tolerance not fixed yet (counted, not failed)
        set cnt {}
        foreach k $keys { foreach r [dict get $g $k] {
            if {[dict get $r v] eq "FAIL" && [dict get $r type] ni $noted && [set oc [openclass $r $open]] >= 0} { dict incr cnt $oc }
        } }
        puts ""
        puts "Open in issue 23 (found by this bench, not fixed yet; noted and counted in the figure, not failed):"
        puts ""
        puts "| class | entry types | where | error range | entries out of tolerance | reason |"
        puts "|---|---|---|---|---:|---|"
        set i 0
        foreach o $open {
            lassign $o types pat lo hi why
            set rg [expr {$lo eq "" ? "bounds" : "$lo .. $hi"}]
            puts "| [expr {$i+1}] | [join $types {, }] | `$pat` | $rg | [expr {[dict exists $cnt $i] ? [dict get $cnt $i] : 0}] | [string map {| /} $why] |"
            incr i
        }
    }
}
if {[info exists argv0] && [file tail $argv0] eq "report.tcl"} {
    source [file join [file dirname [file normalize [info script]]] check.tcl]
    lassign $argv mode f noted open
    switch $mode {
        summary { rep::summary $f $noted $open }
        docs { rep::docs $f $noted $open }
        default { puts stderr "usage: report.tcl summary|docs CHECK.txt NOTED"; exit 2 }
    }
}
