# indep/check.tcl: `check LIBERTY CELL CORNER MEASFILE` of the independent bench (issue 23).
# Compares the Liberty's entries of CELL with the measurements of `sim` (no simulation here),
# one line per comparison:
#   PASS|FAIL <entry type> <cell> <corner> <where>: lib X bench Y err E (tol T)
# Every comparison is a procedure called with plain numbers (ind::cmp_*), so that the
# boundary cases (tests/indep_gates.tcl) call exactly what the check calls.
namespace eval ind {
    # THE tolerances of issue 23, stated once: relative to the bench value, except the
    # constraints (absolute ns floor or relative, whichever is larger)
    variable tol [dict create delay 0.05 transition 0.10 capacitance 0.05 energy 0.10 leakage 0.20 \
        constraint_rel 0.10 constraint_abs 0.025]
    # an arc's internal energy is compared within max(10 % of the bench value, 1 % of C*V^2 of
    # its load): falling-output internal energies are a few fJ and cross zero between grid
    # points (0.2 fJ against 0.4 fJ), where a relative tolerance alone is meaningless; 1 % of
    # the switching energy of the load is the resolution at which internal energy matters (a
    # doubled table of a material energy is still caught; tests/indep_gates.tcl)
    variable energy_floor 0.01
    # leakage below this (pW) is below the DC resolution (abstol 1e-15 A x VDD = 3.6 fW at most):
    # two values both below it agree, one above it and one below compare as numbers
    variable leak_floor 0.01
    # logic level of an output: above 90 % of its supply is 1, below 10 % is 0, else X
    # issue 48: an arc's output must start its edge within 1 % of VDD (its output supply) of a rail
    variable settled_tol 0.01
    variable lvl_hi 0.9
    variable lvl_lo 0.1
    # entry types whose errors the next issue fixes (tests/indep.sh: NOTE instead of FAIL)
    variable noted {rise_capacitance fall_capacitance capacitance max_capacitance max_transition min_pulse_width_slow leakage_power cell_leakage_power}
    # entries this bench found out of tolerance that issue 23 has not fixed yet, one class each:
    # {entry types} {glob on "<cell> <where>"} lo hi reason: an entry belongs to a class only with
    # its error within [lo, hi] (the range the found fault spans; "" = a bound, no number), so a
    # table doubled there still fails. tests/indep.sh notes them (NOTE, counted in
    # liberty.indep_out_of_tolerance_count, so the unmet list holds them) instead of failing;
    # every other entry of these types still fails. A class goes when its fix lands.
    variable open {
        {{cell_rise} {dotaper_df* RESET_B->Q_N *} 0.0 0.5 "asynchronous arc whose output rises after the other output falls: char/seqbench.tcl loads both outputs with the table load, this bench only the measured one"}
        {{rise_power} {dotaper_df* RESET_B->Q_N *} 0.0 0.9 "as above, the edge's energy"}
        {{fall_power} {dotaper_df* RESET_B->Q *} 0.0 0.9 "as above, the same edge seen from Q (the Liberty's energy summed over both outputs)"}
        {{cell_rise} {dotaper_dfsrbp_hv_1 SET_B->Q *} 0.0 0.5 "as above (SET_B->Q rises after Q_N falls)"}
        {{rise_power} {dotaper_dfsrbp_hv_1 SET_B->Q *} 0.0 0.9 "as above, the edge's energy"}
        {{fall_power} {dotaper_dfsrbp_hv_1 SET_B->Q_N *} 0.0 0.9 "as above, the same edge seen from Q_N"}
        {{removal min_pulse_width} {dotaper_df* RESET_B*} {} {} "RESET_B removal and min_pulse_width at the fast slew: the Liberty is pessimistic by more than max(25 ps, 10 %) (reported as bounds)"}
    }
}
# entries out of tolerance that the full sampling of issue 39 (every row, column and interval of
# every table, ind::points) found and that are not fixed yet, one per line of indep/known.tsv: entry
# type, corner, cell, where (exactly as the check prints it), the error measured then, the reason.
# An entry is known only with its error within known_band of that number (a table made 0.7x or 2x
# there still fails); a listed entry that is no longer out of tolerance, or no longer compared,
# fails (rep::summary): the list is kept exact and shrinks as fixes land. No glob, no range of cells.
namespace eval ind {
    variable known_band 0.02
    variable knownfile [file join [file dirname [file normalize [info script]]] known.tsv]
    # (a copy of the list: the boundary cases of tests/indep_gates.tcl)
    if {[info exists ::env(DOTAPER_INDEP_KNOWN)]} { set knownfile $::env(DOTAPER_INDEP_KNOWN) }
}
proc ind::known {} {
    variable knownfile; set f $knownfile
    set fd [open $f]; set t [read $fd]; close $fd
    set out {}; set n 0
    foreach l [split $t \n] {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set f_ [split $l \t]
        if {[llength $f_] != 6 || ![string is double -strict [lindex $f_ 4]]} { error "$f line $n: not 'type corner cell where err reason' (tab-separated)" }
        lappend out $f_
    }
    return $out
}
# ---- the comparisons (numbers in, {pass err tol} out)
# relative: err = (lib - bench)/|bench|, pass when |err| <= tol
proc ind::cmp_rel {lib bench tol} {
    if {$bench == 0} { return [list [expr {$lib == 0}] [expr {$lib == 0 ? 0.0 : "inf"}] $tol] }
    set e [expr {($lib - $bench)/abs(double($bench))}]
    return [list [expr {abs($e) <= $tol}] $e $tol]
}
proc ind::cmp_delay {lib bench} { variable tol; cmp_rel $lib $bench [dict get $tol delay] }
proc ind::cmp_transition {lib bench} { variable tol; cmp_rel $lib $bench [dict get $tol transition] }
proc ind::cmp_capacitance {lib bench} { variable tol; cmp_rel $lib $bench [dict get $tol capacitance] }
# energy: scale = C*V^2 (pJ) of the point's load (0: relative only); the returned tolerance is
# the effective relative one, max(10 %, floor/|bench|)
proc ind::cmp_energy {lib bench {scale 0}} {
    variable tol; variable energy_floor
    set fl [expr {$energy_floor*abs($scale)}]
    set t [dict get $tol energy]
    if {$fl > 0 && $fl > $t*abs($bench)} {
        set d [expr {$lib - $bench}]
        set te [expr {$bench == 0 ? "inf" : $fl/abs(double($bench))}]
        set e [expr {$bench == 0 ? ($d == 0 ? 0.0 : "inf") : $d/abs(double($bench))}]
        return [list [expr {abs($d) <= $fl}] $e $te]
    }
    cmp_rel $lib $bench $t
}
proc ind::cmp_leakage {lib bench} {
    variable tol; variable leak_floor
    if {abs($lib) < $leak_floor && abs($bench) < $leak_floor} { return [list 1 0.0 [dict get $tol leakage]] }
    cmp_rel $lib $bench [dict get $tol leakage]
}
# constraints (ns): err = lib - bench, pass when |err| <= max(25 ps, 10 % of |bench|)
proc ind::cmp_constraint {lib bench} {
    variable tol
    set t [expr {max([dict get $tol constraint_abs], [dict get $tol constraint_rel]*abs($bench))}]
    set e [expr {$lib - $bench}]
    return [list [expr {abs($e) <= $t}] $e $t]
}
# equality of names (timing_sense, pins, functions as truth tables)
proc ind::cmp_eq {lib bench} { return [list [expr {$lib eq $bench}] [expr {$lib eq $bench ? 0 : 1}] 0] }
# a value that must lie in [lo, hi] (max_capacitance within the table index)
proc ind::cmp_within {x lo hi} { return [list [expr {$x >= $lo && $x <= $hi}] [expr {$x > $hi ? $x - $hi : ($x < $lo ? $x - $lo : 0.0)}] 0] }
# a value that must not exceed a limit (transition at max_capacitance <= max_transition)
proc ind::cmp_atmost {x lim} { return [list [expr {$x <= $lim}] [expr {$x - $lim}] 0] }
# logic level of voltage v on a supply V: 1, 0 or X
proc ind::level {v V} {
    variable lvl_hi; variable lvl_lo
    if {$v eq ""} { return X }
    if {$v >= $lvl_hi*$V} { return 1 }
    if {$v <= $lvl_lo*$V} { return 0 }
    return X
}
# sense from the observed (input edge, output edge) pairs: {rise rise} ... 
proc ind::sense_of {pairs} {
    set pos 0; set neg 0
    foreach p $pairs {
        lassign $p i o
        if {$o eq "none"} continue
        if {$i eq $o} { incr pos } else { incr neg }
    }
    if {$pos && $neg} { return non_unate }
    if {$pos} { return positive_unate }
    if {$neg} { return negative_unate }
    return none
}

# ---- output
proc ind::fmt {x} { if {[string is double -strict $x]} { return [format %.4g $x] }; return $x }
proc ind::report {type cell corner where lib bench r} {
    variable nfail; variable lines
    lassign $r ok e t
    set v [expr {$ok ? "PASS" : "FAIL"}]
    if {!$ok} { incr nfail }
    set et [expr {[string is double -strict $e] && $type ni {timing_sense function related_power_pin related_ground_pin} ? [fmt $e] : $e}]
    set l "$v $type $cell $corner $where: lib [fmt $lib] bench [fmt $bench] err $et (tol [fmt $t])"
    puts $l
}
proc ind::mean {l} { expr {[tcl::mathop::+ {*}$l]/double([llength $l])} }

# ---- check LIBERTY CELL CORNER MEASFILE ; returns the number of FAIL lines
proc ind::check {libf cell corner measf} {
    variable nfail 0
    set lib [lib $libf]
    set cg [cellgroup $lib $cell]
    set meas {}
    foreach l [split [readf $measf] \n] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        lappend meas $l
    }
    set sup [dict create]
    foreach m $meas { if {[lindex $m 0] eq "supplies"} { set sup [lindex $m 2] } }
    if {![dict exists $sup VDD]} { report measfile $cell $corner $measf "" "no supplies line" {0 - 0}; return $nfail }
    set V [dict get $sup VDD]
    foreach m $meas { if {[lindex $m 0] eq "error"} { report simulation $cell $corner ngspice - [lindex $m 2] {0 - 0} } }
    set seq [expr {[seqspec $cell] ne ""}]
    check_arcs $lib $cg $cell $corner $meas $V $seq
    check_pins $lib $cg $cell $corner $meas $V $sup
    check_leak $lib $cg $cell $corner $meas $sup
    check_limits $lib $cg $cell $corner
    if {$seq} { check_seq $lib $cg $cell $corner $meas $V }
    if {[is_ls $cell]} { check_ls $lib $cg $cell $corner $meas $sup }
    return $nfail
}
# output edge of one input edge of an arc copy (res: the copy's numbers; e: 1 or 2)
proc ind::odir {res e vout} {
    set a [dict get $res v[expr {$e - 1}]]
    if {$e == 1} { set a [dict get $res v0] }
    set b [dict get $res v$e]
    if {$a eq "" || $b eq ""} { return none }
    if {$b - $a > 0.5*$vout} { return rise }
    if {$a - $b > 0.5*$vout} { return fall }
    return none
}
# the level the output starts an edge from, when more than ind::settled_tol of vout off both rails:
# a text naming it, else ""
proc ind::unsettled {res e vout} {
    set a [dict get $res v[expr {$e - 1}]]
    if {$e == 1} { set a [dict get $res v0] }
    if {$a eq ""} { return "no start level" }
    set off [expr {min(abs($a), abs($a - $vout))}]
    if {$off <= $ind::settled_tol*$vout} { return "" }
    return "at [format %.3f $a] V, [format %.1f [expr {100.0*$off/$vout}]] % of [format %g $vout] V off its rail"
}
proc ind::check_arcs {lib cg cell corner meas V seq} {
    set groups {}
    foreach m $meas {
        lassign $m kind w r
        if {$kind ne "arc"} continue
        dict lappend groups [list [dict get $w out] [dict get $w pin] [dict get $w when] [dict get $w pt] [dict get $w slew] [dict get $w load] [expr {[dict exists $w type] ? [dict get $w type] : "combinational"}]] $r
    }
    set pairs {}
    dict for {key rs} $groups {
        lassign $key out pin when pt s c type
        set vals {}
        foreach r $rs {
            set vout [dict get $r vout]
            foreach e {1 2} idir {rise fall} {
                if {[dict exists $r edges] && $e ni [dict get $r edges]} continue
                set od [odir $r $e $vout]
                set ie [expr {[dict exists $r idir$e] ? [dict get $r idir$e] : $idir}]
                dict lappend pairs [list $out $pin $when $type] [list $ie $od]
                if {$od eq "none"} { dict lappend vals bad "input $ie: output did not switch" ; continue }
                # issue 48: the output must sit on its rail when the measured edge starts, or the bench
                # measures the end of an earlier edge (a bench error, never the Liberty's)
                set st [unsettled $r $e $vout]
                if {$st ne ""} { dict lappend vals bad "input $ie: bench error: output not settled before the edge ($st)"; continue }
                set d [dict get $r d$e]; set t [dict get $r t$e]; set en [dict get $r e$e]
                if {$d eq "" || $t eq ""} { dict lappend vals bad "input $ie: no crossing"; continue }
                dict lappend vals ${od}_d [expr {$d*1e9}]
                dict lappend vals ${od}_t [expr {abs($t)*1e9}]
                if {$en ne ""} {
                    set E [expr {-$en*[dict get $r vsup]}]
                    if {[dict get $r ls] && [dict get $r l$e] ne ""} { set E [expr {$E - [dict get $r l$e]*[dict get $r vsupl]}] }
                    if {$od eq "rise"} { set E [expr {$E - [dict get $r c]*1e-12*$vout*$vout}] }
                    dict lappend vals ${od}_e [expr {$E*1e12}]
                    dict lappend vals ${od}_idir $ie
                }
            }
        }
        # the Liberty's timing group and internal_power group of this arc
        set tg ""; set pg ""
        set op [pin $cg $out]
        foreach t [libread::kids $op timing] {
            if {[attr $t related_pin] eq $pin && [attr $t when] eq $when && [attr $t timing_type combinational] eq $type} { set tg $t }
        }
        foreach t [libread::kids $op internal_power] {
            if {[attr $t related_pin] eq $pin && [attr $t when] eq $when} { set pg $t }
        }
        set where "$pin->$out[expr {$when ne "" ? " when $when" : ""}] ($pt slew $s load $c)"
        if {[dict exists $vals bad]} {
            report arc $cell $corner $where - [join [lsort -unique [dict get $vals bad]] {; }] {0 - 0}
        }
        foreach {tab src agg ty} {cell_rise rise_d max delay cell_fall fall_d max delay rise_transition rise_t max transition fall_transition fall_t max transition} {
            if {$tg eq ""} break
            set g [lindex [libread::kids $tg $tab] 0]
            if {$g eq "" && ![dict exists $vals $src]} continue
            if {$g eq ""} { report $tab $cell $corner $where "missing" [fmt [tcl::mathfunc::max {*}[dict get $vals $src]]] {0 - 0}; continue }
            if {![dict exists $vals $src]} { report $tab $cell $corner $where [fmt [bilin [table $lib $g] $s $c]] "not measured (output never made that edge)" {0 - 0}; continue }
            set b [tcl::mathfunc::max {*}[dict get $vals $src]]
            set l [bilin [table $lib $g] $s $c]
            report $tab $cell $corner $where $l $b [cmp_$ty $l $b]
        }
        if {$tg eq ""} { report timing $cell $corner $where "missing" "measured" {0 - 0} }
        foreach {tab src od} {rise_power rise_e rise fall_power fall_e fall} {
            if {$pg eq ""} break
            set g [lindex [libread::kids $pg $tab] 0]
            if {$g eq "" || ![dict exists $vals $src]} continue
            set b [mean [dict get $vals $src]]
            set l [bilin [table $lib $g] $s $c]
            # the related pin's own internal_power without a `when` counts on every edge of it:
            # a tool adds it to the arc's, so the Liberty's energy of this edge is their sum
            set w2 $where
            set ie [lindex [dict get $vals ${od}_idir] 0]
            foreach ig [libread::kids [pin $cg $pin] internal_power] {
                if {[attr $ig when] ne ""} continue
                set pgt [lindex [libread::kids $ig ${ie}_power] 0]
                if {$pgt eq ""} continue
                set pe [bilin [table $lib $pgt] $s 0]
                set l [expr {$l + $pe}]
                set w2 "$where + $pin pin ${ie}_power [fmt $pe]"
            }
            # a sequential cell's other output moves the other way on the same edge (loaded by
            # cother here): the Liberty's energy of the edge is the sum of both outputs' arcs (its
            # header: the edge's energy on the rising output's arc), and the bench's energy of a
            # falling output holds the other's rising C*V^2, which a rise_power table excludes
            if {$seq && $od eq "fall"} {
                set others [lmap q [pins $cg] { expr {[attr $q direction] eq "output" && [name $q] ne $out ? $q : [continue]} }]
                if {[llength $others] == 1} {
                    set po [lindex $others 0]
                    foreach ip [libread::kids $po internal_power] {
                        if {[attr $ip related_pin] ne $pin || [attr $ip when] ne $when} continue
                        set pr [lindex [libread::kids $ip rise_power] 0]
                        if {$pr eq ""} continue
                        variable cother
                        set lo [bilin [table $lib $pr] $s $cother]
                        set l [expr {$l + $lo}]
                        set b [expr {$b - $cother*$V*$V}]
                        append w2 " + [name $po] rise_power [fmt $lo], bench less [name $po]'s C*V^2"
                    }
                }
            }
            report $tab $cell $corner $w2 $l $b [cmp_energy $l $b [expr {$c*$V*$V}]]
        }
    }
    # timing_sense of every arc from the observed edges (both points, every vector)
    dict for {key ps} $pairs {
        lassign $key out pin when type
        set b [sense_of $ps]
        set op [pin $cg $out]; set l "missing"
        foreach t [libread::kids $op timing] {
            if {[attr $t related_pin] eq $pin && [attr $t when] eq $when && [attr $t timing_type combinational] eq $type} { set l [attr $t timing_sense] }
        }
        report timing_sense $cell $corner "$pin->$out[expr {$when ne "" ? " when $when" : ""}]" $l $b [cmp_eq $l $b]
    }
}
# input pins: capacitance by driver equivalence, pin energy; output pins: function (DC levels)
proc ind::check_pins {lib cg cell corner meas V sup} {
    foreach m $meas {
        lassign $m kind w r
        if {$kind ne "cap"} continue
        set pg [pin $cg [dict get $w pin]]
        set where "[dict get $w pin] (driver [expr {int([dict get $w rdrv])}] ohm)"
        if {$pg eq ""} { report capacitance $cell $corner $where missing - {0 - 0}; continue }
        set br [dict get $r rise]; set bf [dict get $r fall]
        foreach {a b} [list rise_capacitance $br fall_capacitance $bf] {
            set l [attr $pg $a]
            if {$l eq "" && $a ne "capacitance"} { set l [attr $pg capacitance] }
            if {$b eq ""} { report $a $cell $corner $where $l "out of the reference range" {0 - 0}; continue }
            report $a $cell $corner $where $l $b [cmp_capacitance $l $b]
        }
        if {$br ne "" && $bf ne ""} {
            set l [attr $pg capacitance]
            report capacitance $cell $corner $where $l [expr {($br+$bf)/2}] [cmp_capacitance $l [expr {($br+$bf)/2}]]
        }
    }
    # input pin internal_power (1-D in slew), mean over the quiet vectors
    set groups {}
    foreach m $meas {
        lassign $m kind w r
        if {$kind ne "pinpow"} continue
        dict lappend groups [list [dict get $w pin] [dict get $w when] [dict get $w pt] [dict get $w slew]] $r
    }
    dict for {key rs} $groups {
        lassign $key p when pt s
        set pg [pin $cg $p]; set ig ""
        foreach g [libread::kids $pg internal_power] { if {[attr $g when] eq $when} { set ig $g } }
        set where "$p[expr {$when ne "" ? " when $when" : ""}] ($pt slew $s)"
        foreach {tab e} {rise_power 1 fall_power 2} {
            if {$ig eq ""} break
            set g [lindex [libread::kids $ig $tab] 0]
            if {$g eq ""} continue
            set es [lmap r $rs { dict get $r e$e }]
            if {"" in $es} { report pin_$tab $cell $corner $where [fmt [bilin [table $lib $g] $s 0]] "not measured (an output moved or no result)" {0 - 0}; continue }
            set b [mean [lmap r $rs { expr {-[dict get $r e$e]*[dict get $r V]*1e12} }]]
            set l [bilin [table $lib $g] $s 0]
            report pin_$tab $cell $corner $where $l $b [cmp_energy $l $b]
        }
    }
    # an input-pin internal_power group the bench has no state for is reported, never skipped
    foreach pg [pins $cg] {
        if {[attr $pg direction] ne "input"} continue
        foreach ig [libread::kids $pg internal_power] {
            set found 0
            dict for {key rs} $groups { if {[lindex $key 0] eq [name $pg] && [lindex $key 1] eq [attr $ig when]} { set found 1 } }
            if {!$found} { report pin_internal_power $cell $corner "[name $pg][expr {[attr $ig when] ne "" ? " when [attr $ig when]" : ""}]" present "no state of the bench satisfies it (not measured)" {0 - 0} }
        }
    }
    # function: every DC vector's output level against the Liberty function
    set dcs [lmap m $meas { expr {[lindex $m 0] eq "dc" ? $m : [continue]} }]
    # issue 52: every output of the cell's truth table (cells/<cell>/<cell>.tt, not the Liberty) must
    # have a function in the Liberty: an output without one would drop out of the check
    set tt [expr {[seqspec $cell] eq "" ? [tt $cell] : ""}]
    if {$tt ne "" && [llength [dict get $tt ins]]} {
        foreach o [dict get $tt outs] {
            set pg ""; catch { set pg [pin $cg $o] }
            if {$pg eq "" || [attr $pg function] eq ""} { report function $cell $corner $o "-" "no function in the Liberty for an output of $cell.tt" {0 - 0} }
        }
    }
    foreach pg [pins $cg] {
        if {[attr $pg direction] ne "output"} continue
        set f [attr $pg function]
        if {$f eq "" || [seqspec $cell] ne ""} continue
        set o [name $pg]
        set Vo $V
        if {[is_ls $cell] && [string match *lsdn* $cell]} { set Vo [dict get $sup VDDL] }
        set bad {}; set n 0
        foreach m $dcs {
            set vec [dict get [lindex $m 1] vec]
            if {![dict exists [lindex $m 2] $o]} continue
            incr n
            set b [level [dict get [lindex $m 2] $o] $Vo]
            set l [feval $f $vec]
            if {$b ne $l} { lappend bad "[join [lmap {k v} $vec {set _ $k=$v}] ,]:lib=$l,bench=$b" }
        }
        set b [expr {[llength $bad] ? "[llength $bad] of $n vectors differ ([lindex $bad 0])" : "$n of $n vectors agree"}]
        report function $cell $corner $o $f $b [list [expr {![llength $bad] && $n > 0}] [llength $bad] 0]
    }
}
# leakage: each when-state (mean of the DC vectors it covers) and cell_leakage_power
proc ind::check_leak {lib cg cell corner meas sup} {
    set dcs [lmap m $meas { expr {[lindex $m 0] eq "dc" ? $m : [continue]} }]
    set all {}
    set pw {}
    foreach m $dcs {
        set r [lindex $m 2]
        if {![dict exists $r leak_vdd]} continue
        set p [expr {[dict get $r leak_vdd]*[dict get $sup VDD]*1e12}]
        if {[dict exists $r leak_vddl]} { set p [expr {$p + [dict get $r leak_vddl]*[dict get $sup VDDL]*1e12}] }
        lappend pw [list [dict get [lindex $m 1] vec] $p]
        lappend all $p
    }
    foreach g [libread::kids $cg leakage_power] {
        set w [attr $g when]; set l [attr $g value]
        set ps {}
        foreach x $pw {
            lassign $x vec p
            if {$w eq "" || [catch {feval $w $vec} ok] == 0 && $ok} { lappend ps $p }
        }
        if {![llength $ps]} { report leakage_power $cell $corner "when $w" $l "no DC state measured" {0 - 0}; continue }
        set b [mean $ps]
        report leakage_power $cell $corner "when $w" $l $b [cmp_leakage $l $b]
    }
    # issue 52: the states come from the Liberty (and the bench measures those), so they are held
    # against the truth table: every input vector covered by exactly one leakage_power state, and a
    # cell_leakage_power; a Liberty short by states fails here (leakage_states) instead of shrinking
    set tt [expr {[seqspec $cell] eq "" && ![is_ls $cell] ? [tt $cell] : ""}]
    if {$tt ne "" && [llength [dict get $tt ins]]} {
        set ws [lmap g [libread::kids $cg leakage_power] { attr $g when }]
        set unc 0; set dbl 0; set nv 0
        foreach r [dict get $tt rows] {
            incr nv
            set vec {}; foreach p [dict get $tt ins] b [lindex $r 0] { dict set vec $p $b }
            set k 0; foreach w $ws { if {$w eq "" || (![catch {feval $w $vec} ok] && $ok)} { incr k } }
            if {$k == 0} { incr unc } elseif {$k > 1} { incr dbl }
        }
        report leakage_states $cell $corner "$nv input vectors of $cell.tt" "[llength $ws] states" "$unc uncovered, $dbl covered twice" [list [expr {!$unc && !$dbl}] [expr {$unc + $dbl}] 0]
    }
    set l [attr $cg cell_leakage_power]
    if {$l eq ""} { report leakage_states $cell $corner "cell_leakage_power" "-" "none in the Liberty" {0 - 0} }
    if {$l ne "" && [llength $all]} {
        set b [mean $all]
        report cell_leakage_power $cell $corner "mean of [llength $all] states" $l $b [cmp_leakage $l $b]
    }
}
# max_capacitance and max_transition against the cell's own tables (no simulation)
proc ind::check_limits {lib cg cell corner} {
    set dmt [attr $lib default_max_transition]
    set smax 0.0
    foreach pg [pins $cg] {
        if {[attr $pg direction] ne "input"} continue
        set x [attr $pg max_transition $dmt]
        if {$x ne ""} { set smax [expr {max($smax, $x)}] }
    }
    foreach pg [pins $cg] {
        if {[attr $pg direction] ne "output"} continue
        set o [name $pg]
        set ts [libread::kids $pg timing]
        set ts [lmap t $ts { expr {[string match *_constraint* [attr $t timing_type]] ? [continue] : $t} }]
        if {![llength $ts]} continue
        set cmax [attr $pg max_capacitance]
        set mt [attr $pg max_transition $dmt]
        set g0 [lindex [dict get [lindex $ts 0] groups] 0]
        lassign [table $lib $g0] i1 i2
        set lo [tcl::mathfunc::min {*}$i2]; set hi [tcl::mathfunc::max {*}$i2]
        if {$cmax eq ""} { report max_capacitance $cell $corner $o missing "index [fmt $lo]..[fmt $hi]" {0 - 0}; continue }
        report max_capacitance $cell $corner "$o within the load index" $cmax "[fmt $lo]..[fmt $hi]" [cmp_within $cmax $lo $hi]
        if {$mt eq ""} { report max_transition $cell $corner $o missing "-" {0 - 0}; continue }
        set s [expr {$smax > 0 ? $smax : [tcl::mathfunc::max {*}$i1]}]
        foreach t $ts {
            foreach tab {rise_transition fall_transition} {
                set g [lindex [libread::kids $t $tab] 0]
                if {$g eq ""} continue
                set x [bilin [table $lib $g] $s $cmax]
                report max_transition $cell $corner "[attr $t related_pin]->$o $tab at slew [fmt $s] load [fmt $cmax]" $mt $x [cmp_atmost $x $mt]
            }
        }
    }
}
# level shifter: related_power_pin of A (input threshold follows it) and of Y (its high level)
proc ind::check_ls {lib cg cell corner meas sup} {
    set th {}
    foreach m $meas { if {[lindex $m 0] eq "lsth"} { dict set th [dict get [lindex $m 1] case] [lindex $m 2] } }
    set pa [pin $cg A]; set py [pin $cg Y]
    # A: the supplies whose rails drive it correctly: Y takes its high level (within 10 %), the
    # static current stays below 100 x the larger DC leakage state (no crowbar in an input stage
    # held at a level it is not made for) and the input threshold lies within 20-80 % of that supply
    set leaks {}
    foreach m $meas { if {[lindex $m 0] eq "dc" && [dict exists [lindex $m 2] leak_vdd]} { lappend leaks [expr {[dict get [lindex $m 2] leak_vdd] + [dict get [lindex $m 2] leak_vddl]}] } }
    set ileak [expr {[llength $leaks] ? [tcl::mathfunc::max {*}$leaks] : 0}]
    set yv [expr {[string match *lsup* $cell] ? [dict get $sup VDD] : [dict get $sup VDDL]}]
    set ok {}; set why {}
    foreach m $meas {
        if {[lindex $m 0] ne "lsdrv"} continue
        set lv [dict get [lindex $m 1] level]; set r [lindex $m 2]
        if {"" in [dict values $r] || ![dict exists $th nom] || [dict get $th nom] eq ""} { lappend why "$lv: not measured"; continue }
        set i [expr {-([dict get $r i_vdd] + [dict get $r i_vddl])}]
        set vs [dict get $sup $lv]
        set c1 [expr {[level [dict get $r Y] $yv] eq "1"}]
        set c2 [expr {$i <= 100*max($ileak, 1e-12)}]
        set c3 [expr {[dict get $th nom] >= 0.2*$vs && [dict get $th nom] <= 0.8*$vs}]
        if {$c1 && $c2 && $c3} { lappend ok $lv }
        lappend why "$lv: Y [fmt [dict get $r Y]] V, I [fmt $i] A, threshold [fmt [expr {[dict get $th nom]/$vs*100}]] %"
    }
    set la [attr $pa related_power_pin]
    report related_power_pin $cell $corner "A ([join $why {; }])" $la "[join [lsort $ok] |]" [list [expr {$la in $ok}] [expr {$la in $ok ? 0 : 1}] 0]
    foreach m $meas {
        if {[lindex $m 0] ne "dc" || [dict get [lindex $m 1] vec] ne {A 1}} continue
        set y [dict get [lindex $m 2] Y]
        set b [expr {abs($y - [dict get $sup VDD]) < abs($y - [dict get $sup VDDL]) ? "VDD" : "VDDL"}]
        report related_power_pin $cell $corner "Y (high level [fmt $y] V)" [attr $py related_power_pin] $b [cmp_eq [attr $py related_power_pin] $b]
    }
    foreach m $meas {
        if {[lindex $m 0] ne "dc" || [dict get [lindex $m 1] vec] ne {A 0}} continue
        set y [dict get [lindex $m 2] Y]
        set b [expr {abs($y) < 0.1*[dict get $sup VDDL] ? "VSS" : "none"}]
        foreach p {A Y} { report related_ground_pin $cell $corner "$p (low level of Y [fmt $y] V)" [attr [pin $cg $p] related_ground_pin] $b [cmp_eq [attr [pin $cg $p] related_ground_pin] $b] }
    }
    foreach p {A} {
        if {![llength [libread::kids [pin $cg Y] internal_power]]} { report internal_power $cell $corner "A->Y" missing "measured (arc energy below)" {0 - 0} }
    }
}
