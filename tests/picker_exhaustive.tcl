# The picker's realised chain against an exhaustive search with the same stage-delay model
# (pick::chain_delay) and the same first stage: every chain of N = 1..3 stages with later
# stages of 1..S fingers, and every non-decreasing chain of 4 stages. Delay mode: no chain
# meeting T_max has less area than the picker's; area mode: no chain within A_max is faster.
# Also: the picker's answer itself meets the limit. Small cases (CL/Cin 10..100, typ).
set root [file dirname [file normalize [info script]]]/..
source $root/picker/pick.tcl
# tests/damage_picker.sh: a damaged search (PICK_DAMAGE = a Tcl file redefining procs)
if {[info exists env(PICK_DAMAGE)]} { source $env(PICK_DAMAGE) }
set F [pick::load_fit typ]
proc chains {s0 S cb} {
    # calls cb with every candidate chain
    uplevel 1 [list {*}$cb [list $s0]]
    for {set a 1} {$a <= $S} {incr a} {
        uplevel 1 [list {*}$cb [list $s0 $a]]
        for {set b 1} {$b <= $S} {incr b} {
            uplevel 1 [list {*}$cb [list $s0 $a $b]]
            if {$b < $a} continue
            for {set c $b} {$c <= $S} {incr c} { uplevel 1 [list {*}$cb [list $s0 $a $b $c]] }
        }
    }
}
set fails 0; set n 0
foreach {cin cl} {16e-15 160e-15  16e-15 480e-15  24e-15 2.4e-12  12e-15 600e-15} {
    set fast [dict get [pick::run $cin $cl min "" typ] delay]
    set fs [pick::first $F $cin]
    dict set F first $fs
    set s0 [expr {[lindex $fs 1] ? [pick::s0_of $fs] : [lindex $fs 0]}]
    set S [expr {int(ceil($cl/[dict get $F cu]))}]
    set S [expr {min($S, 160)}]
    foreach k {1.05 1.2 1.5} {
        set tmax [expr {$k*$fast}]
        set d [pick::run $cin $cl delay $tmax typ]
        set best Inf
        proc cbd {c} { upvar best best F F cl cl tmax tmax
            set a [tcl::mathop::+ {*}$c]
            if {$a < $best && [pick::chain_delay $F $c $cl] <= $tmax} { set best $a } }
        chains $s0 $S cbd
        set pa [tcl::mathop::+ {*}[dict get $d fingers]]
        incr n
        if {[dict get $d delay] > $tmax || $pa > $best+1e-6} {
            puts "FAIL picker exhaustive: Cin=$cin CL=$cl T_max=[pick::eng $tmax s]: picker [dict get $d fingers] ($pa fingers, [pick::eng [dict get $d delay] s]), exhaustive $best fingers"; incr fails
        }
        # area mode: the cap of this chain; nothing within it is faster than the picker's answer
        set amax [expr {[pick::rarea $F [dict get $d fingers]]*1.0000001}]
        set e [pick::run $cin $cl area $amax typ]
        set bt Inf
        set B [expr {$amax/[pick::afinger $F]}]
        proc cba {c} { upvar bt bt F F cl cl B B
            if {[tcl::mathop::+ {*}$c] <= $B} { set t [pick::chain_delay $F $c $cl]; if {$t < $bt} { set bt $t } } }
        chains $s0 $S cba
        incr n
        if {[dict get $e area] > $amax || [dict get $e delay] > $bt*(1+1e-9)} {
            puts "FAIL picker exhaustive: Cin=$cin CL=$cl A_max=[pick::eng [expr {$amax*1e12}] um2]: picker [dict get $e fingers] ([pick::eng [dict get $e delay] s]), exhaustive [pick::eng $bt s]"; incr fails
        }
    }
}
if {!$fails} { puts "PASS picker exhaustive: realised chains equal the exhaustive optimum on $n small cases (T_max and A_max)" }
exit [expr {$fails > 0}]
