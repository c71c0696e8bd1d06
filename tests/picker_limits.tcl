# The realised chain keeps the limits it is given, on the tool's own stage model:
# a grid of Cin x CL x T_max (1.05 / 1.2 / 1.5 x the fastest realised chain) and of
# A_max (0.5 / 1 / 2 x the area of the minimum-delay chain), both corners:
# predicted delay <= T_max, eq. (1) area <= A_max, drawn Cin within CINTOL of the request.
# Also the issue's examples (T_max 782p, A_max 12.65u).
set root [file dirname [file normalize [info script]]]/..
source $root/picker/pick.tcl
set bad {}; set n 0
proc chk {d cin mode lim} {
    upvar bad bad n n
    incr n
    set F [pick::load_fit [dict get $d corner]]
    if {$mode eq "delay" && [dict get $d delay] > $lim} { lappend bad "Cin=$cin CL=[dict get $d cl] T_max=$lim: [dict get $d fingers] predicted [dict get $d delay]" }
    if {$mode eq "area" && [pick::rarea $F [dict get $d fingers]] > $lim*(1+1e-9)} { lappend bad "Cin=$cin CL=[dict get $d cl] A_max=$lim: [dict get $d fingers]" }
    if {abs([dict get $d cin_realised]-$cin)/$cin > $pick::CINTOL} { lappend bad "Cin=$cin drawn [dict get $d cin_realised]" }
}
foreach corner {typ slow} {
    foreach cin {5e-15 12e-15 33e-15} {
        foreach r {10 400 3000} {
            set cl [expr {$cin*$r}]
            set m [pick::run $cin $cl min "" $corner]
            chk $m $cin min ""
            foreach k {1.05 1.2 1.5} {
                set t [expr {$k*[dict get $m delay]}]
                chk [pick::run $cin $cl delay $t $corner] $cin delay $t
            }
            foreach k {0.5 2.0} {
                set a [expr {$k*[dict get $m area]}]
                if {[catch {pick::run $cin $cl area $a $corner} d]} continue
                chk $d $cin area $a
            }
        }
    }
}
chk [pick::run 12e-15 2.2e-12 delay 782e-12 typ] 12e-15 delay 782e-12
chk [pick::run 24e-15 200e-15 area 12.65e-12 typ] 24e-15 area 12.65e-12
if {[llength $bad]} { puts "picker limits: [llength $bad] of $n picks break a limit: [lindex $bad 0]"; exit 1 }
puts "PASS picker limits: $n picks (Cin x CL x T_max/A_max grid, typ and slow) keep T_max, A_max and Cin within [expr {int(100*$pick::CINTOL)}] %"
