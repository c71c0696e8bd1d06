# The paper's procedure as the picker reports it (../shared/refs/000_ace8f31f0d59a62c.txt, eqs. (1),
# (4), (10), (11), guideline 4 steps e-i, guideline 5), re-derived here from the reported tau and g
# alone: eq. (4) with a uniform taper, T(N) = tau N (g + R^(1/N)).
#  minimum delay: N = N_o (least T(N)), f = R^(1/N_o), eq. (4) delay = T(N_o);
#  T_max (5b): the first N with T(N) <= T_max, the reported N between it and N_o, eq. (4) delay <= T_max;
#  A_max (4e-4i): the largest N <= N_o - 1 whose eq. (1) area meets A_max, N + 1 when eq. (10)
#  holds, and the taper that makes eq. (1) equal A_max;
#  the paper's example: CL/Cin = 1000 gives N_o = 5 for g in its range, as docs/picker.md reports.
# Prints PASS/FAIL lines tagged [feature picker.paper_procedure].
package require json
set root [file dirname [file normalize [info script]]]/..
set tag "\[feature picker.paper_procedure\]"
proc T {tau g R N} { expr {$tau*$N*($g + pow($R, 1.0/$N))} }
proc No {tau g R} { set b 1; set bt Inf; for {set N 1} {$N <= 60} {incr N} { set t [T $tau $g $R $N]; if {$t < $bt} { set bt $t; set b $N } }; return $b }
proc near {a b {rel 1e-4}} { expr {abs($a-$b) <= $rel*abs($b)} }
proc asum {N f} { set s 0.0; for {set i 0} {$i < $N} {incr i} { set s [expr {$s+pow($f,$i)}] }; return $s }
proc res {ok what} { puts "[expr {$ok ? "PASS" : "FAIL"}] $::tag picker paper: $what" }
proc pick {args} { ::json::json2dict [exec tclsh $::root/dotaper pick {*}$args --json] }
foreach corner {typ slow} {
    # minimum delay, the paper's example ratio
    set d [pick --cin 8.1f --cl 8.1p --corner $corner]
    set tau [dict get $d tau]; set g [dict get $d g]; set R [expr {[dict get $d cl]/[dict get $d cin]}]
    set n [No $tau $g $R]
    res [expr {[dict get $d paper_n] == $n && [near [dict get $d paper_taper] [expr {pow($R,1.0/$n)}]] \
        && [near [dict get $d paper_delay_eq4] [T $tau $g $R $n] 1e-3]}] \
        "$corner minimum delay R=[format %g $R]: N_o=[dict get $d paper_n] f=[dict get $d paper_taper] (re-derived N_o=$n f=[format %.5g [expr {pow($R,1.0/$n)}]])"
    # delay limit: step 5b
    set tmax 1.2e-9
    set d [pick --cin 16f --cl 5p --tmax 1.2n --corner $corner]
    set tau [dict get $d tau]; set g [dict get $d g]; set R [expr {[dict get $d cl]/[dict get $d cin]}]
    set n5 1; while {[T $tau $g $R $n5] > $tmax} { incr n5 }
    set no [No $tau $g $R]; set pn [dict get $d paper_n]
    res [expr {$pn >= $n5 && $pn <= max($n5,$no) && [dict get $d paper_delay_eq4] <= $tmax*(1+1e-6) \
        && [string match "5b: N = $n5 *" [dict get $d paper_rule]]}] \
        "$corner T_max 1.2 ns: 5b N=$n5 re-derived, reported N=$pn (N_o=$no), eq. (4) delay [format %.4g [dict get $d paper_delay_eq4]] s"
    # area limit: steps 4e-4i and eq. (10)
    set amax 100e-12
    set d [pick --cin 16f --cl 5p --amax 100u --corner $corner]
    set tau [dict get $d tau]; set g [dict get $d g]; set R [expr {[dict get $d cl]/[dict get $d cin]}]
    set pn [dict get $d paper_n]; set pf [dict get $d paper_taper]
    set A1 [expr {[dict get $d paper_area_eq1]/[asum $pn $pf]}]    ;# eq. (1) area of the first stage
    set no [No $tau $g $R]
    set n [expr {$no-1}]; while {$n > 1 && $A1*[asum $n [expr {pow($R,1.0/$n)}]] > $amax} { incr n -1 }
    if {($n+1)*($g+pow($R,1.0/($n+1))) <= $n*($g+pow($R,1.0/$n))} { incr n }
    res [expr {$pn == $n && [near [dict get $d paper_area_eq1] $amax 1e-6]}] \
        "$corner A_max 100 um2: 4e-4h N=$n re-derived, reported N=$pn, 4i eq. (1) area [format %.4g [dict get $d paper_area_eq1]] m2 = A_max"
}
# the paper's example: N_o = 5 at CL/Cin = 1000 for g inside its range, and docs/picker.md reports it
set fd [open $root/docs/picker.md]; set md [read $fd]; close $fd
foreach g {1.0 1.5 2.0} {
    set n [No 1.0 $g 1000.0]
    res [expr {$n == 5 && [regexp "\\| $g \\| 5 \\| " $md]}] "CL/Cin = 1000, g = $g: N_o = $n, docs/picker.md row '| $g | 5 |'"
}
