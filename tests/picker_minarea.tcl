# Brute force: over N = 1..N_o+2 and tapers on a fine grid, the least eq. (1) area of any
# chain (first N-1 stages at taper f, last stage driving CL) whose eq. (4) delay meets
# T_max; the picker's answer must not exceed it.
set root [file dirname [file normalize [info script]]]/..
source $root/picker/pick.tcl
set worst 0
foreach {cin cl tmax} {16e-15 5e-12 1.5e-9  16e-15 5e-12 1.0e-9  8.1e-15 24e-12 2e-9  24e-15 2.4e-12 0.9e-9} {
    set d [pick::run $cin $cl delay $tmax typ]
    set F [pick::load_fit typ]; dict set F m1 [expr {round($cin/[dict get $F cu])}]
    set R [expr {$cl/$cin}]; set best Inf
    for {set N 1} {$N <= [dict get $d n_opt]+2} {incr N} {
        for {set k 0} {$k <= 4000} {incr k} {
            set f [expr {1.0 + ([pick::fN $R $N]-1.0)*$k/4000.0}]
            if {$N == 1} { set f $R }
            if {[pick::delay $F $N $f $R] <= $tmax} { set a [pick::area $F $N $f]; if {$a < $best} { set best $a } }
        }
    }
    set rel [expr {([dict get $d area]-$best)/$best}]
    if {$rel > 1e-3} { puts "picker min-area: Cin=$cin CL=$cl Tmax=$tmax picker area [dict get $d area] > brute force $best"; exit 1 }
}
puts "PASS picker min-area: delay-mode answers are the least-area chains meeting T_max (4 cases, brute force over N and taper)"
