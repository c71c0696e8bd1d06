# Chain picker: the Elrabaa-Elmasry procedure of ../shared/refs/000_ace8f31f0d59a62c.txt
# (eqs. 1, 4, 10, 11; design guideline 4, steps e-i; guideline 5, steps b-c) with
# tau = alpha*Cin, g and Cu fitted by picker/fit.tcl on our extracted inverters.
namespace eval pick {}

# engineering number: 10f, 5p, 1.5n, 3.2e-12, 40u ...
proc pick::num {s what} {
    set m {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 a 1e-18}
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $s -> v u]} {
        if {$u eq ""} { return [expr {double($v)}] }
        set u0 [string index $u 0]
        if {[dict exists $m $u0] && [string length $u] <= 2} { return [expr {$v*[dict get $m $u0]}] }
    }
    error "bad $what '$s': expected a number with an optional suffix f p n u m k"
}
proc pick::load_fit {corner} {
    set f [file join $::pick::dir fit_$corner.tcl]
    if {![file exists $f]} { error "unknown corner '$corner' (fits exist for: [pick::corners])" }
    set fit() {}
    source $f
    return [array get fit]
}
proc pick::corners {} {
    lmap f [lsort [glob -nocomplain -directory $::pick::dir fit_*.tcl]] { string range [file rootname [file tail $f]] 4 end }
}
# eq. (1): area of a chain with taper f and N stages, first stage W1
proc pick::area {F N f} {
    set s 0.0
    for {set i 0} {$i < $N} {incr i} { set s [expr {$s + pow($f,$i)}] }
    return [expr {[dict get $F lambda]*[dict get $F w1]*[dict get $F m1]*([dict get $F betam]+1)*(1+2*[dict get $F a])*$s}]
}
# eq. (4) generalised: first N-1 stages taper f, the last stage drives CL
# T = tau * sum_i (g + C_{i+1}/C_i); with f = (CL/Cin)^(1/N) this is N*Cin*(g+f)*alpha
proc pick::delay {F N f R} {
    set tau [dict get $F tau]; set g [dict get $F g]
    set last [expr {$R/pow($f,$N-1)}]
    return [expr {$tau*($N*$g + ($N-1)*$f + $last)}]
}
# linear interpolation (and extrapolation) in a sorted axis: index and weight
proc pick::ix {axis x} {
    set n [llength $axis]
    for {set i 0} {$i < $n-2 && $x > [lindex $axis [expr {$i+1}]]} {incr i} {}
    set x0 [lindex $axis $i]; set x1 [lindex $axis [expr {$i+1}]]
    return [list $i [expr {($x-$x0)/double($x1-$x0)}]]
}
# stage delay from the fitted table: driver fan-out fp, own fan-out fo
proc pick::stage {F fp fo {tab tab}} {
    set ap [dict get $F tab_fp]; set af [dict get $F tab_f]; set tb [dict get $F $tab]
    set nf [llength $af]
    lassign [pick::ix $ap $fp] i u
    lassign [pick::ix $af $fo] j v
    set t00 [lindex $tb [expr {$i*$nf+$j}]];     set t01 [lindex $tb [expr {$i*$nf+$j+1}]]
    set t10 [lindex $tb [expr {($i+1)*$nf+$j}]]; set t11 [lindex $tb [expr {($i+1)*$nf+$j+1}]]
    return [expr {(1-$u)*((1-$v)*$t00+$v*$t01) + $u*((1-$v)*$t10+$v*$t11)}]
}
proc pick::delayf {F N R f} { return [pick::delay $F $N $f $R] }
proc pick::fN {R N} { return [expr {pow($R, 1.0/$N)}] }
# N_o: integer N minimising eq. (4)
proc pick::optimum {F R} {
    set best 1; set bt Inf
    for {set N 1} {$N <= 60} {incr N} {
        set t [pick::delay $F $N [pick::fN $R $N] $R]
        if {$t < $bt} { set bt $t; set best $N }
    }
    return $best
}
# bisection on a monotonic function between lo and hi for value target
proc pick::solve {fn lo hi target} {
    set flo [{*}$fn $lo]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo+$hi)/2.0}]
        set fm [{*}$fn $mid]
        if {($fm - $target)*($flo - $target) > 0} { set lo $mid; set flo $fm } else { set hi $mid }
    }
    return [expr {($lo+$hi)/2.0}]
}
proc pick::areasum {N f} { set s 0.0; for {set i 0} {$i < $N} {incr i} { set s [expr {$s+pow($f,$i)}] }; return $s }

# main entry: returns a dict describing the chain
proc pick::run {cin cl mode limit corner} {
    set F [pick::load_fit $corner]
    if {$cin <= 0} { error "Cin must be positive (got $cin F)" }
    if {$cl <= 0} { error "CL must be positive (got $cl F)" }
    if {$cl < $cin} { error "CL ([pick::eng $cl F]) is below Cin ([pick::eng $cin F]): no buffer chain is needed" }
    set cu [dict get $F cu]
    set m1 [expr {round($cin/$cu)}]
    if {$m1 < 1} { error "Cin [pick::eng $cin F] is below one unit inverter input ([pick::eng $cu F] at $corner)" }
    dict set F m1 $m1
    set R [expr {$cl/$cin}]
    set No [pick::optimum $F $R]
    set fo [pick::fN $R $No]
    set Tfast [pick::delay $F $No $fo $R]
    set rule "minimum delay: N_o minimises eq. (4), f = (CL/Cin)^(1/N)"
    set N $No; set f $fo
    if {$mode eq "area"} {
        set A1 [pick::area $F 1 1.0]
        if {$limit < $A1} { error "area cap [pick::eng [expr {$limit*1e12}] um2] is below one first-stage inverter ([pick::eng [expr {$A1*1e12}] um2] by eq. (1))" }
        if {[pick::area $F $No $fo] <= $limit} {
            set rule "4b: the minimum-delay chain meets the area cap"
        } else {
            set N [expr {$No-1}]                                     ;# 4e
            while {$N > 1 && [pick::area $F $N [pick::fN $R $N]] > $limit} { incr N -1 }   ;# 4f-4g
            set rule "4e-4g: N = [expr {$N}] is the largest N <= N_o-1 whose eq. (1) area meets the cap"
            set lhs [expr {($N+1)*([dict get $F g]+[pick::fN $R [expr {$N+1}]])}]
            set rhs [expr {$N*([dict get $F g]+[pick::fN $R $N])}]
            if {$lhs <= $rhs} { incr N; append rule "; 4h: eq. (10) holds, N+1 = $N" }   ;# 4h
            # 4i: taper from eq. (1) so that A = A_max (never above the taper that reaches CL)
            set fN [pick::fN $R $N]
            set target [expr {$limit/$A1}]
            if {[pick::areasum $N $fN] <= $target} { set f $fN } elseif {$N == 1} { set f $fN } else {
                if {[pick::areasum $N 1.0] > $target} { set f 1.0 } else {
                    set f [pick::solve [list pick::areasum $N] 1.0 $fN $target]
                }
            }
            append rule "; 4i: taper from eq. (1) for A = A_max"
        }
    } elseif {$mode eq "delay"} {
        if {$limit < $Tfast} { error "delay limit [pick::eng $limit s] is below the fastest chain ([pick::eng $Tfast s], N = $No at $corner)" }
        set N 1                                                      ;# 5b
        while {[pick::delay $F $N [pick::fN $R $N] $R] > $limit} { incr N }
        set N5 $N
        # 5c for every N from the 5b value up to N_o; keep the least eq. (1) area
        set best Inf
        for {set n $N5} {$n <= max($N5,$No)} {incr n} {
            set fN [pick::fN $R $n]
            if {$n == 1} { set fn $fN } elseif {[pick::delay $F $n 1.0 $R] <= $limit} { set fn 1.0 } else {
                # eq. (11) read as T_D = N*alpha*Cin*(g + mean stage effort): the smallest
                # taper of the first N-1 stages whose chain still meets T_max (docs/picker.md)
                set fn [pick::solve [list pick::delayf $F $n $R] 1.0 $fN $limit]
            }
            set an [pick::area $F $n $fn]
            if {$an < $best} { set best $an; set N $n; set f $fn }
        }
        set rule "5b: N = $N5 is the first N whose eq. (4) delay meets T_max; 5c: taper from eq. (11) as read in docs/picker.md"
        if {$N != $N5} { append rule "; N = $N (<= N_o) gives less eq. (1) area with its own 5c taper" }
    }
    # realised chain: stage sizes in fingers of dotaper_inv_hv_1 (Wn 1.1 / Wp 2.1 um)
    set rel {}; set fing {}
    for {set i 0} {$i < $N} {incr i} {
        lappend rel [expr {pow($f,$i)}]
        lappend fing [expr {max(1, round($m1*pow($f,$i)))}]
    }
    # predicted delay of the realised chain: stage by stage from the fitted stage-delay
    # table (own fan-out, driver fan-out); the chain input is driven at fan-out = taper
    set tau [dict get $F tau]; set g [dict get $F g]; set T 0.0
    set fprev [expr {[lindex $fing 0]/double(max(1, round([lindex $fing 0]/$f)))}]
    for {set i 0} {$i < $N} {incr i} {
        set ci [expr {[lindex $fing $i]*$cu}]
        set cn [expr {$i+1 < $N ? [lindex $fing [expr {$i+1}]]*$cu : $cl}]
        set fi [expr {$cn/$ci}]
        set T [expr {$T + [pick::stage $F $fprev $fi [expr {$i+1 < $N ? "tab" : "tabc"}]]}]
        set fprev $fi
    }
    set Tmodel [pick::delay $F $N $f $R]
    return [dict create cin $cin cl $cl n $N taper $f stages $rel fingers $fing \
        delay $T delay_continuous $Tmodel area [pick::area $F $N $f] \
        alpha [expr {$tau/$cin}] g $g tau $tau cu $cu corner $corner mode $mode rule $rule \
        limit $limit fastest $Tfast n_opt $No]
}
proc pick::eng {v u} {
    foreach {s e} {T 1e12 G 1e9 M 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {abs($v) >= $e} { return "[format %.4g [expr {$v/$e}]] $s$u" }
    }
    return "$v $u"
}
proc pick::json {d} {
    set o {}
    dict for {k v} $d {
        if {$k in {stages fingers}} { set v "\[[join [lmap x $v {format %.6g $x}] {, }]\]" } \
        elseif {$k in {corner mode rule}} { set v "\"[string map {\" \\\"} $v]\"" } \
        elseif {$v eq "" } { set v null } \
        else { set v [format %.6g $v] }
        lappend o "\"$k\": $v"
    }
    return "{[join $o {, }]}"
}
set ::pick::dir [file dirname [file normalize [info script]]]
