# Chain picker: the Elrabaa-Elmasry procedure of ../shared/refs/000_ace8f31f0d59a62c.txt
# (eqs. 1, 4, 10, 11; design guideline 4, steps e-i; guideline 5, steps b-c) with
# tau = alpha*Cin, g and Cu fitted by picker/fit.tcl on our extracted inverters.
namespace eval pick {
    variable RMAX 1e5      ;# largest CL/Cin the tool accepts
    variable CINTOL 0.10   ;# realised first-stage input capacitance within 10 % of Cin
    variable WNMIN 0.40    ;# smallest drawn nMOS width of a first-stage finger (um): contacts fit
    variable NSEED 0       ;# delay searches descend from the best NSEED+1 starts per N
    variable GRID 0.01     ;# width grid of a drawn first-stage finger (um)
}

# engineering number with a unit: 10f, 5pF, 1.5n, 800ps, 3.2e-12F ... (unit: F or s)
# a bare number, trailing junk, NaN or infinity is refused
proc pick::num {s what {unit ""}} {
    set m {f 1e-15 p 1e-12 n 1e-9 u 1e-6 "" 1}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnu]?)([Fs]?)$} $s -> v p u]} {
        error "bad $what '$s': expected a number with a unit, e.g. 10f, 5pF, 1.5n, 800ps"
    }
    if {$p eq "" && $u eq ""} { error "bad $what '$s': a unit is required (suffix f, p, n, u or F/s)" }
    if {$u ne "" && $unit ne "" && $u ne $unit} { error "bad $what '$s': unit must be $unit" }
    set x [expr {double($v)*[dict get $m $p]}]
    if {![string is double -strict $x] || abs($x) == Inf || $x != $x} { error "bad $what '$s': not a finite number" }
    return $x
}
proc pick::load_fit {corner} {
    set f [file join $::pick::dir fit_$corner.tcl]
    if {![file exists $f]} { error "unknown corner '$corner' (fits exist for: [pick::corners])" }
    set fit() {}
    source $f
    # narrow first-stage fingers (picker/fitcin.tcl); rho = 0 when not yet fitted
    set fit(rho) 0.0; set fit(cuin) $fit(cu)
    set fc [file join $::pick::dir cin_$corner.tcl]
    if {[file exists $fc]} { source $fc }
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
    # W1 of eq. (1): the requested Cin in fingers of dotaper_inv_hv_1 (not rounded)
    dict set F m1 [expr {$cin/$cu}]
    set R [expr {$cl/$cin}]
    if {$R > $pick::RMAX} { error "CL/Cin = [format %.4g $R] is above the stated maximum [format %g $pick::RMAX]" }
    set No [pick::optimum $F $R]
    set fo [pick::fN $R $No]
    set Tfast [pick::delay $F $No $fo $R]
    set rule "minimum delay: N_o minimises eq. (4), f = (CL/Cin)^(1/N)"
    set N $No; set f $fo
    if {$mode eq "area"} {
        set A1 [pick::area $F 1 1.0]
        if {$limit <= $A1*(1+1e-9)} {
            set rule "none: the area cap leaves no room past a first stage of W1 = Cin (eq. 1); shown: one stage"; set N 1; set f $R
        } elseif {[pick::area $F $No $fo] <= $limit} {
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
        if {$limit <= 0} { error "delay limit must be positive" }
    }
    if {$mode eq "delay" && $limit < $Tfast} {
        set rule "none: T_max is below the fastest eq. (4) chain ([pick::eng $Tfast s], N = $No); shown: the minimum-delay chain"
    } elseif {$mode eq "delay"} {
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
    set paper [dict create n $N taper $f rule $rule delay [pick::delay $F $N $f $R] area [pick::area $F $N $f]]
    set r [pick::realise $F $cin $cl $mode $limit $No $Tfast $paper]
    set s [dict get $r fingers]; set s0 [lindex $s 0]
    set tau [dict get $F tau]
    return [dict merge [dict create cin $cin cl $cl n [llength $s] taper $f \
        stages [lmap x $s {expr {$x/$s0}}] fingers $s delay [dict get $r delay] \
        delay_continuous [dict get $paper delay] area [dict get $r area] \
        alpha [expr {$tau/$cin}] g [dict get $F g] tau $tau cu $cu corner $corner mode $mode \
        rule $rule limit $limit fastest $Tfast n_opt $No] $r]
}

# ---------------------------------------------------------------------------------
# Realisation: the paper's answer is continuous (N, f). The laid-out chain has a first
# stage that honours Cin (whole fingers, or k equal fingers drawn at a width on the grid)
# and whole-finger later stages. Its delay is predicted stage by stage from the fitted
# table and its area is eq. (1) per finger; the limits are guaranteed on these numbers.
proc pick::afinger {F} {
    return [expr {[dict get $F lambda]*[dict get $F w1]*([dict get $F betam]+1)*(1+2*[dict get $F a])}]
}
proc pick::rarea {F s} { return [expr {[pick::afinger $F]*[tcl::mathop::+ {*}$s]}] }
# A first stage is {n j wn wp}: n whole fingers and j fingers drawn narrower, of nMOS width
# wn and pMOS width wp (um). Its drive is s0 = n + j*wn/1.10 fingers (the chain's first
# size); its input capacitance is n*Cu + j*Cu*(rho + (1-rho)*wn/1.10) (picker/fitcin.tcl).
proc pick::whole {n} { return [list $n 0 1.10 2.10] }
proc pick::s0_of {fs} { lassign $fs n j wn; return [format %.6g [expr {$n + $j*$wn/1.10}]] }
proc pick::cin_of {F fs} {
    lassign $fs n j wn; set rho [dict get $F rho]
    return [expr {($n + $j*($rho + (1.0-$rho)*$wn/1.10))*[dict get $F cuin]}]
}
# backward compatible: a first size s0 alone means whole fingers, or n whole and one narrow
proc pick::split_first {s0} {
    if {abs($s0-round($s0)) < 1e-6} { return [list [expr {int(round($s0))}] 1.10 2.10] }
    set n [expr {int(floor($s0))}]
    set wn [expr {round(($s0-$n)*1.10/$pick::GRID)*$pick::GRID}]
    return [list $n [format %.2f $wn] [format %.2f [expr {round($wn*2.10/1.10/$pick::GRID)*$pick::GRID}]]]
}
proc pick::first_of {s0} { lassign [pick::split_first $s0] n wn wp; return [list $n [expr {abs($s0-round($s0)) < 1e-6 ? 0 : 1}] $wn $wp] }
# name part of a first stage: 3 (whole) or 1n2w53 (1 whole, 2 narrow of Wn 0.53 um)
proc pick::first_tag {fs} {
    lassign $fs n j wn
    if {$j == 0} { return $n }
    return "${n}n${j}w[expr {int(round($wn*100))}]"
}
# the first stage that honours Cin: whole fingers when within 3 %, else n whole fingers
# and j = 1 or 2 narrower fingers whose width (on the grid) brings the input capacitance
# closest to Cin; refused when nothing drawable is within CINTOL
proc pick::first {F cin} {
    set Wn 1.10; set Wp 2.10; set rho [dict get $F rho]
    set s [expr {$cin/[dict get $F cuin]}]
    set r [expr {round($s)}]
    if {$r >= 1 && abs($r-$s)/$s <= 0.03} { return [pick::whole $r] }
    set best ""; set be Inf
    if {$r >= 1} { set best [pick::whole $r]; set be [expr {abs($r-$s)/$s}] }
    foreach j {1 2} {
        for {set n 0} {$n <= int(ceil($s))} {incr n} {
            set x [expr {(($s - $n)/$j - $rho)/(1.0-$rho)}]
            set wn [expr {round($x*$Wn/$pick::GRID)*$pick::GRID}]
            set wn [expr {min($Wn-$pick::GRID, max($pick::WNMIN, $wn))}]
            set fs [list $n $j [format %.2f $wn] [format %.2f [expr {round($wn*$Wp/$Wn/$pick::GRID)*$pick::GRID}]]]
            set e [expr {abs([pick::cin_of $F $fs]-$cin)/$cin}]
            if {$e < $be-1e-9} { set be $e; set best $fs }
        }
    }
    if {$be > $pick::CINTOL} {
        error "Cin [pick::eng $cin F] cannot be drawn within [expr {int(100*$pick::CINTOL)}] % (closest first stage: [pick::eng [pick::cin_of $F $best] F]; smallest: one finger of Wn = $pick::WNMIN um, [pick::eng [pick::cin_of $F [list 0 1 $pick::WNMIN 0]] F])"
    }
    return $best
}
# pre-driver of the test bench: whole inverters at the chain's own first taper
proc pick::predriver {s cl cu} {
    set s0 [lindex $s 0]
    set f1 [expr {[llength $s] > 1 ? [lindex $s 1]/double($s0) : $cl/$cu/$s0}]
    return [expr {max(1, round($s0/$f1))}]
}
# predicted delay of a realised chain s (fingers per stage): sum of stage delays from the
# fitted table (own fan-out, driver fan-out); the input is driven by the pre-driver
# A first stage with narrow fingers (s0 not whole) carries more than its drive share of fixed
# capacitance: its input capacitance is k*s0*Cu with k = (n + j*(rho + (1-rho)*wn/1.10))/s0
# (picker/fitcin.tcl); its output (drain) parasitic is taken to have the same fixed share, so the
# stage's intrinsic delay tau*g grows by (k-1)*tau*g, and the pre-driver sees k times the load.
proc pick::chain_delay {F s cl {pre ""}} {
    set cu [dict get $F cu]; set N [llength $s]
    if {$pre eq ""} { set pre [pick::predriver $s $cl $cu] }
    set s0 [lindex $s 0]; set k 1.0
    # the first stage's composition {n j wn wp} (pick::realise puts it in F)
    if {[dict exists $F first] && [lindex [dict get $F first] 1] > 0 && abs([pick::s0_of [dict get $F first]]-$s0) < 1e-6} {
        set k [expr {[pick::cin_of $F [dict get $F first]]/($s0*[dict get $F cuin])}]
    }
    set fprev [expr {$k*$s0/double($pre)}]
    set T [expr {($k-1.0)*[dict get $F tau]*[dict get $F g]}]
    for {set i 0} {$i < $N} {incr i} {
        set ci [expr {[lindex $s $i]*$cu}]
        set cn [expr {$i+1 < $N ? [lindex $s [expr {$i+1}]]*$cu : $cl}]
        set fi [expr {$cn/$ci}]
        set T [expr {$T + [pick::stage $F $fprev $fi [expr {$i+1 < $N ? "tab" : "tabc"}]]}]
        set fprev $fi
    }
    return $T
}
# the paper's chain rounded to whole fingers after the first stage
proc pick::rounded {s0 N f} {
    set s [list $s0]
    for {set i 1} {$i < $N} {incr i} { lappend s [expr {max(1, round($s0*pow($f,$i)))}] }
    return $s
}
# step sizes tried on a stage of size v: coarse to fine, down to 3, 2, 1 (a stage shrunk by 2 and
# another grown by 1 is a move the coarse steps miss: Cin 24 fF, CL 2.4 pF, T_max 533.6 ps gave
# 3,10,44 where 3,11,42 meets the limit with one finger less)
proc pick::steps {v} {
    set r {}
    foreach q {0.5 0.25 0.1 0.04 0.015} { set d [expr {int($v*$q)}]; if {$d >= 1 && $d ni $r} { lappend r $d } }
    foreach d {3 2 1} { if {$d < $v && $d ni $r} { lappend r $d } }
    if {1 ni $r} { lappend r 1 }
    return [lsort -integer -decreasing $r]
}
# geometric starting chains of N stages: taper of the inner stages scanned
proc pick::starts {s0 cl cu N} {
    set R [expr {$cl/$cu/$s0}]
    set out {}
    if {$N == 1} { return [list [list $s0]] }
    set fmax [expr {2.0*pow($R, 1.0/$N)}]
    for {set k 0} {$k <= 48} {incr k} {
        set f [expr {exp(log($fmax)*$k/48.0)}]
        set c [pick::rounded $s0 $N $f]
        if {$c ni $out} { lappend out $c }
    }
    return $out
}
# least eq. (1) area with predicted delay <= tmax, over N = 1..nmax
# returns {area delay chain} or "" when no chain meets tmax
proc pick::search_tmax {F s0 cl tmax nmax} {
    set cu [dict get $F cu]; set best ""
    for {set N 1} {$N <= $nmax} {incr N} {
        set seeds {}
        foreach c [pick::starts $s0 $cl $cu $N] {
            if {[pick::chain_delay $F $c $cl] <= $tmax} { lappend seeds [list [tcl::mathop::+ {*}$c] $c] }
        }
        if {![llength $seeds]} continue
        foreach sd [lrange [lsort -real -index 0 $seeds] 0 2] {
            set c [pick::descend_area $F [lindex $sd 1] $cl $tmax]
            set a [tcl::mathop::+ {*}$c]; set t [pick::chain_delay $F $c $cl]
            if {$best eq "" || $a < [lindex $best 0]-1e-9 || ($a < [lindex $best 0]+1e-9 && $t < [lindex $best 1])} {
                set best [list $a $t $c]
            }
        }
    }
    if {$best eq ""} { return "" }
    return [list [pick::rarea $F [lindex $best 2]] [lindex $best 1] [lindex $best 2]]
}
# local descent: shrink a stage while delay <= tmax, or shrink one and grow another by less
proc pick::descend_area {F c cl tmax} {
    set N [llength $c]
    while 1 {
        set moved 0
        for {set i 1} {$i < $N && !$moved} {incr i} {
            foreach d [pick::steps [lindex $c $i]] {
                if {[lindex $c $i]-$d < 1} continue
                set t [lreplace $c $i $i [expr {[lindex $c $i]-$d}]]
                if {[pick::chain_delay $F $t $cl] <= $tmax} { set c $t; set moved 1; break }
                # compensate on another stage with the smallest growth e < d
                set bj ""; set be $d
                for {set j 1} {$j < $N} {incr j} {
                    if {$j == $i} continue
                    set u [lreplace $t $j $j [expr {[lindex $t $j]+$be-1}]]
                    if {$be < 2 || [pick::chain_delay $F $u $cl] > $tmax} continue
                    set lo 0; set hi [expr {$be-1}]
                    while {$hi-$lo > 1} {
                        set m [expr {($lo+$hi)/2}]
                        if {[pick::chain_delay $F [lreplace $t $j $j [expr {[lindex $t $j]+$m}]] $cl] <= $tmax} { set hi $m } else { set lo $m }
                    }
                    set bj $j; set be $hi
                }
                if {$bj ne ""} { set c [lreplace $t $bj $bj [expr {[lindex $t $bj]+$be}]]; set moved 1; break }
            }
        }
        if {!$moved} break
    }
    return $c
}
# least predicted delay with sum of fingers <= budget (amax) or unbounded (budget = Inf)
proc pick::search_delay {F s0 cl budget nmax} {
    set cu [dict get $F cu]; set best ""
    for {set N 1} {$N <= $nmax} {incr N} {
        set seeds {}
        foreach c [pick::starts $s0 $cl $cu $N] {
            if {[tcl::mathop::+ {*}$c] <= $budget+1e-9} { lappend seeds [list [pick::chain_delay $F $c $cl] $c] }
        }
        if {![llength $seeds]} continue
        foreach sd [lrange [lsort -real -index 0 $seeds] 0 $pick::NSEED] {
            set c [pick::descend_delay $F [lindex $sd 1] $cl $budget]
            set t [pick::chain_delay $F $c $cl]; set a [tcl::mathop::+ {*}$c]
            if {$best eq "" || $t < [lindex $best 1]-1e-15 || ($t < [lindex $best 1]+1e-15 && $a < [lindex $best 0])} {
                set best [list $a $t $c]
            }
        }
    }
    if {$best eq ""} { return "" }
    return [list [pick::rarea $F [lindex $best 2]] [lindex $best 1] [lindex $best 2]]
}
# local descent on delay: grow, shrink or move fingers between stages within the budget
proc pick::descend_delay {F c cl budget} {
    set N [llength $c]; set t0 [pick::chain_delay $F $c $cl]
    while 1 {
        set bc ""; set bt $t0
        set sum [tcl::mathop::+ {*}$c]
        for {set i 1} {$i < $N} {incr i} {
            foreach d [pick::steps [lindex $c $i]] {
                foreach sg {1 -1} {
                    set v [expr {[lindex $c $i]+$sg*$d}]
                    if {$v < 1} continue
                    set u [lreplace $c $i $i $v]
                    if {$sum+$sg*$d <= $budget+1e-9} {
                        set t [pick::chain_delay $F $u $cl]
                        if {$t < $bt*(1-1e-9)} { set bt $t; set bc $u }
                    }
                    if {$sg > 0} {
                        for {set j 1} {$j < $N} {incr j} {
                            if {$j == $i || [lindex $u $j]-$d < 1} continue
                            set w [lreplace $u $j $j [expr {[lindex $u $j]-$d}]]
                            set t [pick::chain_delay $F $w $cl]
                            if {$t < $bt*(1-1e-9)} { set bt $t; set bc $w }
                        }
                    }
                }
            }
        }
        if {$bc eq ""} break
        set c $bc; set t0 $bt
    }
    return $c
}
proc pick::realise {F cin cl mode limit No Tfast paper} {
    set cu [dict get $F cu]
    set fs [pick::first $F $cin]
    dict set F first $fs
    set s0 [pick::s0_of $fs]
    if {[lindex $fs 1] == 0} { set s0 [lindex $fs 0] }
    set nmax [expr {max($No+1, [dict get $paper n]+1)}]
    set af [pick::afinger $F]
    set pf [pick::rounded $s0 [dict get $paper n] [dict get $paper taper]]
    set pt [pick::chain_delay $F $pf $cl]; set pa [pick::rarea $F $pf]
    switch $mode {
        delay {
            set r [pick::search_tmax $F $s0 $cl $limit $nmax]
            if {$r eq ""} { error "no realisable chain meets T_max [pick::eng $limit s] at [dict get $F corner] (fastest realised chain: [pick::eng [lindex [pick::search_delay $F $s0 $cl Inf $nmax] 1] s])" }
            set pmeet [expr {$pt <= $limit}]
        }
        area {
            set budget [expr {$limit/$af - $s0}]
            set r [pick::search_delay $F $s0 $cl [expr {$budget + $s0}] $nmax]
            if {$r eq ""} { error "no realisable chain meets A_max [pick::eng [expr {$limit*1e12}] um2]: the smallest chain has [pick::eng [expr {($s0+1)*$af*1e12}] um2] by eq. (1)" }
            set pmeet [expr {$pa <= $limit*(1+1e-9)}]
        }
        default {
            set r [pick::search_delay $F $s0 $cl Inf $nmax]
            set pmeet 1
        }
    }
    lassign $r area T s
    set out [dict create fingers $s delay $T area $area pre [pick::predriver $s $cl $cu] \
        cin_realised [pick::cin_of $F $fs] first $fs \
        paper_n [dict get $paper n] paper_taper [dict get $paper taper] paper_rule [dict get $paper rule] \
        paper_delay_eq4 [dict get $paper delay] paper_area_eq1 [dict get $paper area] \
        paper_fingers $pf paper_delay $pt paper_area $pa paper_meets $pmeet]
    return $out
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
        if {$k in {stages fingers paper_fingers first}} { set v "\[[join [lmap x $v {format %.6g $x}] {, }]\]" } \
        elseif {$k in {corner mode rule paper_rule}} { set v "\"[string map {\" \\\"} $v]\"" } \
        elseif {$v eq "" } { set v null } \
        else { set v [format %.6g $v] }
        lappend o "\"$k\": $v"
    }
    return "{[join $o {, }]}"
}
set ::pick::dir [file dirname [file normalize [info script]]]
