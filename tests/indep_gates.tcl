# Boundary cases of every comparison of the independent Liberty bench (issue 23): each
# procedure that indep.tcl check calls (ind::cmp_*, ind::level, ind::sense_of) is called with
# numbers just past its limit on each side (must fail) and just inside (must pass).
#   tclsh tests/indep_gates.tcl   one line per case "PASS [limit <fault>] indep <gate>: ..." ,
#   last line "indep.gates: N gates, M cases, K wrong" (tests/gates.sh's part format); exit 1 if any wrong.
# The limits are the issue's: delay 5 %, transition 10 %, capacitance 5 %, energy 10 %, leakage 20 %,
# constraints max(25 ps, 10 %); a tolerance changed in indep/check.tcl moves its boundary and fails here.
set root [file normalize [file dirname [info script]]/..]
set ::indep_lib_only 1
source $root/indep/indep.tcl
set eps 1e-3
set ncase 0; set nwrong 0; set gates {}
proc case {tag gate what got want} {
    global ncase nwrong gates
    incr ncase
    if {$gate ni $gates} { lappend gates $gate }
    set t [expr {$tag eq "" ? "" : "\[limit $tag\] "}]
    set v [expr {$got ? "pass" : "fail"}]
    if {!!$got == !!$want} { puts "PASS ${t}indep $gate: $what -> $v as expected" } \
    else { incr nwrong; puts "FAIL ${t}indep $gate: $what -> $v, expected [expr {$want ? "pass" : "fail"}]" }
}
# relative comparison proc with tolerance tol around a bench value ref: four cases
proc rel {tag gate proc tol ref} {
    global eps
    foreach s {1 -1} { foreach d {1 -1} {
        set lib [expr {$ref*(1 + $s*$tol*(1 + $d*$eps))}]
        set r [$proc $lib $ref]
        case $tag $gate "lib [format %.8g $lib] bench $ref ([format %+.4f [expr {100*$s*$tol*(1 + $d*$eps)}]] %, limit [expr {100*$tol}] %)" [lindex $r 0] [expr {$d < 0}]
    } }
}
set tol $ind::tol
rel "" delay ind::cmp_delay 0.05 0.4
rel liberty_transition_doubled transition ind::cmp_transition 0.10 0.3
rel liberty_cap_changed capacitance ind::cmp_capacitance 0.05 0.007
rel "" energy ind::cmp_energy 0.10 0.5
rel "" energy ind::cmp_energy 0.10 -0.04
rel "" leakage ind::cmp_leakage 0.20 3.4
# energy with its floor, 1 % of C*V^2 of the load (scale 0.2 pJ: floor 2 fJ): a near-zero bench
# value compares within the floor, a large one within 10 %; a doubled material energy fails
set sc 0.2; set fl [expr {$ind::energy_floor*$sc}]
foreach ref {0.0003 -0.0005} {
    foreach s {1 -1} { foreach d {1 -1} {
        set lib [expr {$ref + $s*$fl*(1 + $d*$eps)}]
        case liberty_power_doubled energy "lib [format %.8g $lib] bench $ref, C*V^2 $sc pJ (floor [format %g $fl] pJ)" [lindex [ind::cmp_energy $lib $ref $sc] 0] [expr {$d < 0}]
    } }
}
foreach s {1 -1} { foreach d {1 -1} {
    set lib [expr {0.5*(1 + $s*0.10*(1 + $d*$eps))}]
    case liberty_power_doubled energy "lib [format %.8g $lib] bench 0.5, C*V^2 $sc pJ (10 % above the floor)" [lindex [ind::cmp_energy $lib 0.5 $sc] 0] [expr {$d < 0}]
} }
case liberty_power_doubled energy "lib 2 x bench 0.05 pJ, C*V^2 $sc pJ" [lindex [ind::cmp_energy 0.1 0.05 $sc] 0] 0
# the open classes of issue 23 (rep::openclass): a class matches only its entry types and cells
source $root/indep/report.tcl
set r [dict create type fall_power cell dotaper_dfrbp_hv_1 where {RESET_B->Q (grid slew 0.35 load 0.04)} err 0.4]
case "" open_class "fall_power of dotaper_dfrbp_hv_1 RESET_B->Q (error 0.4) is in class 3" [expr {[rep::openclass $r $ind::open] == 2}] 1
dict set r where {CLK->Q (grid slew 0.06 load 0.02)}
case "" open_class "fall_power of dotaper_dfrbp_hv_1 CLK->Q (error 0.4) is in no class" [expr {[rep::openclass $r $ind::open] < 0}] 1
dict set r type rise_power
case "" open_class "rise_power of dotaper_dfrbp_hv_1 CLK->Q (error 0.4) is in no class" [expr {[rep::openclass $r $ind::open] < 0}] 1
dict set r cell dotaper_inv_hv_1; dict set r where {A->Y (grid slew 0.06 load 0.02)}
case "" open_class "rise_power of dotaper_inv_hv_1 A->Y is in no class" [expr {[rep::openclass $r $ind::open] < 0}] 1
dict set r type rise_transition; dict set r cell dotaper_dfrbp_hv_1; dict set r where {CLK->Q (grid slew 0.06 load 0.02)}
case "" open_class "rise_transition of dotaper_dfrbp_hv_1 CLK->Q is in no class" [expr {[rep::openclass $r $ind::open] < 0}] 1
dict set r type rise_power; dict set r cell dotaper_dfrbp_hv_1; dict set r where {RESET_B->Q_N (grid slew 0.02 load 0.11)}
foreach {e want} {0.0 1 0.9 1 0.901 0 -0.001 0 2.0 0} {
    dict set r err $e
    case "" open_class "rise_power of dotaper_dfrbp_hv_1 RESET_B->Q_N with error $e (class range 0 .. 0.9)" [expr {[rep::openclass $r $ind::open] >= 0}] $want
}
dict set r type pin_rise_power; dict set r where {CLK (grid slew 0.06)}
foreach e {-0.2 1.0} {
    dict set r err $e
    case "" open_class "pin_rise_power of dotaper_dfrbp_hv_1 CLK with error $e is in no class (the clock-pin energy is strict)" [expr {[rep::openclass $r $ind::open] < 0}] 1
}
dict set r err 0.0
dict set r type cell_fall; dict set r cell dotaper_nor4_hv_1; dict set r where {D->Y (grid slew 2.4 load 0.0152)}
case "" open_class "cell_fall of nor4 at a grid point is in no class" [expr {[rep::openclass $r $ind::open] < 0}] 1
# issue 39: no class excuses a slew interval of every cell (the former class "off slew 1.74")
dict set r where {D->Y (off slew 1.74 load 0.0152)}; dict set r err -0.3
case "" open_class "cell_fall of nor4 off-grid at slew 1.74 with error -0.3 is in no class" [expr {[rep::openclass $r $ind::open] < 0}] 1
# the known entries (indep/known.tsv, rep::knownidx): the exact entry within ind::known_band of its error
set kl [ind::known]
lassign [lindex $kl 0] kty kco kce kwh ke0
set kb $ind::known_band
set r [dict create type $kty corner $kco cell $kce where $kwh]
foreach {d want} {1 0 -1 1} {
    foreach sg {1 -1} {
        set e [expr {$ke0 + $sg*$kb*(1 + $d*$eps)}]
        dict set r err $e
        case "" known_entry "$kty $kce $kco $kwh, error [format %.8g $e] (listed $ke0, band $kb)" [expr {[rep::knownidx $r $kl] >= 0}] $want
    }
}
dict set r err $ke0
# (the first listed entry with a corner where it is not listed, and that corner)
set kkeys [lmap x $kl { list [lindex $x 0] [lindex $x 1] [lindex $x 2] [lindex $x 3] }]
set kother ""
foreach x $kl {
    foreach k {typ slow fast} { if {[lsearch -exact $kkeys [list [lindex $x 0] $k [lindex $x 2] [lindex $x 3]]] < 0} { set kother $k; break } }
    if {$kother ne ""} { lassign $x kty kco kce kwh ke0; break }
}
set r [dict create type $kty corner $kco cell $kce where $kwh err $ke0]
foreach {k v} [list corner $kother cell dotaper_inv_hv_1 where "$kwh " type [expr {$kty eq "cell_rise" ? "cell_fall" : "cell_rise"}]] {
    set r2 $r; dict set r2 $k $v
    case "" known_entry "the listed error on another $k ($v) is not known" [expr {[rep::knownidx $r2 $kl] < 0}] 1
}
# the list is kept exact (rep::summary): a listed entry found out of tolerance as listed passes the
# line "indep known entries"; one more listed entry that the check no longer finds fails it
set kd [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] indep_gates_known.[pid]]
file mkdir $kd
set fd [open $kd/check.txt w]
puts $fd "FAIL cell_fall dotaper_nor4_hv_1 typ D->Y (off1 slew 1.74 load 0.032): lib 0.14 bench 0.15 err -0.0667 (tol 0.05)"
puts $fd "PASS cell_fall dotaper_nor4_hv_1 typ A->Y (grid slew 2.4 load 0.001): lib 0.1 bench 0.1 err 0.0 (tol 0.05)"
close $fd
set one "cell_fall\ttyp\tdotaper_nor4_hv_1\tD->Y (off1 slew 1.74 load 0.032)\t-0.0667\tfixture"
set two "cell_fall\ttyp\tdotaper_nor4_hv_1\tA->Y (grid slew 2.4 load 0.001)\t-0.3\tfixture: no longer out of tolerance"
foreach {name lines want} [list "the one listed entry still out as listed" [list $one] PASS "a second listed entry the check no longer finds" [list $one $two] FAIL] {
    set fd [open $kd/known.tsv w]; puts $fd [join [lmap l $lines { subst -nocommands -novariables $l }] \n]; close $fd
    set out [exec env DOTAPER_INDEP_KNOWN=$kd/known.tsv tclsh $root/indep/report.tcl summary $kd/check.txt {} {} 2>@1]
    set got [expr {[regexp -line {^(PASS|FAIL) indep known entries: } $out -> v] ? $v : "none"}]
    case "" known_list "$name: the line says $got (want $want)" [expr {$got eq $want}] 1
}
file delete -force $kd
# ind::points: the arcs of a cell together sample every row and column at a grid point and every
# slew and load interval off the grid, for any number of arcs and table size
foreach {n1 n2} {7 7 10 7 7 9} {
    set i1 {}; for {set i 0} {$i < $n1} {incr i} { lappend i1 [expr {0.1*($i+1)}] }
    set i2 {}; for {set i 0} {$i < $n2} {incr i} { lappend i2 [expr {0.01*($i+1)}] }
    foreach na {1 2 3 5 7 12} {
        set rows {}; set cols {}; set sint {}; set lint {}
        for {set a 0} {$a < $na} {incr a} {
            foreach {pt sc} [ind::points $i1 $i2 $a $na] {
                lassign $sc sv cv
                if {[string match grid* $pt]} { lappend rows [lsearch -real $i1 $sv]; lappend cols [lsearch -real $i2 $cv] } \
                else {
                    for {set k 0} {$k < $n1-1} {incr k} { if {$sv > [lindex $i1 $k] && $sv < [lindex $i1 $k+1]} { lappend sint $k } }
                    for {set k 0} {$k < $n2-1} {incr k} { if {$cv > [lindex $i2 $k] && $cv < [lindex $i2 $k+1]} { lappend lint $k } }
                }
            }
        }
        set ok [expr {[llength [lsort -unique $rows]] == $n1 && [llength [lsort -unique $cols]] == $n2 && [llength [lsort -unique $sint]] == $n1-1 && [llength [lsort -unique $lint]] == $n2-1}]
        case "" points "${n1}x$n2 table, $na arc(s): every row, column and interval sampled" $ok 1
    }
}
# the doubled transition and the +50 % capacitance of the brief's faults
case liberty_transition_doubled transition "lib 2 x bench" [lindex [ind::cmp_transition 0.6 0.3] 0] 0
case liberty_cap_changed capacitance "lib 1.5 x bench" [lindex [ind::cmp_capacitance 0.0105 0.007] 0] 0
# leakage below the DC resolution floor (0.01 pW): both below agree, one above compares as numbers
set fl $ind::leak_floor
case "" leakage "lib [expr {$fl*(1-$eps)}] bench 0 (both below the floor $fl pW)" [lindex [ind::cmp_leakage [expr {$fl*(1-$eps)}] 0] 0] 1
case "" leakage "lib [expr {$fl*(1+$eps)}] bench 0 (lib above the floor)" [lindex [ind::cmp_leakage [expr {$fl*(1+$eps)}] 0] 0] 0
# constraints: max(25 ps, 10 %): the absolute floor (small values) and the relative part (large)
foreach ref {0.1 0.6 -0.1} {
    set t [expr {max(0.025, 0.1*abs($ref))}]
    foreach s {1 -1} { foreach d {1 -1} {
        set lib [expr {$ref + $s*$t*(1 + $d*$eps)}]
        case "" constraint "lib [format %.8g $lib] bench $ref (limit [format %g $t] ns)" [lindex [ind::cmp_constraint $lib $ref] 0] [expr {$d < 0}]
    } }
}
# max_capacitance within the load index [lo, hi]; transition at max_capacitance <= max_transition
foreach {x want} [list [expr {0.16*(1+$eps)}] 0 [expr {0.16*(1-$eps)}] 1 [expr {0.001*(1-$eps)}] 0 [expr {0.001*(1+$eps)}] 1] {
    case liberty_min_for_max max_capacitance "max_capacitance $x in index 0.001..0.16" [lindex [ind::cmp_within $x 0.001 0.16] 0] $want
}
case liberty_min_for_max max_capacitance "max_capacitance x10 (1.6 in index 0.001..0.16)" [lindex [ind::cmp_within 1.6 0.001 0.16] 0] 0
foreach {x want} [list [expr {2.4*(1+$eps)}] 0 [expr {2.4*(1-$eps)}] 1] {
    case "" max_transition "transition $x at max_capacitance, max_transition 2.4" [lindex [ind::cmp_atmost $x 2.4] 0] $want
}
# logic level of an output (function): 1 above 90 %, 0 below 10 % of the supply, else X
foreach {v want} [list [expr {3.3*0.9*(1+$eps)}] 1 [expr {3.3*0.9*(1-$eps)}] X [expr {3.3*0.1*(1-$eps)}] 0 [expr {3.3*0.1*(1+$eps)}] X] {
    set got [ind::level $v 3.3]
    case liberty_function_changed level "[format %.6g $v] V of 3.3 V -> $got" [expr {$got eq $want}] 1
}
# a function compared on every vector: one differing vector fails
case liberty_function_changed function "Liberty (!B|!A) against the levels of a nand2" [expr {[ind::feval (!B|!A) {A 1 B 1}] == 0 && [ind::feval (!B|!A) {A 0 B 1}] == 1}] 1
case liberty_function_changed function "Liberty (!B&!A) against a nand2's A=0 B=1 level (1)" [expr {[ind::feval (!B&!A) {A 0 B 1}] == 1}] 0
# timing sense from observed edges; the comparison is exact
case liberty_sense_flipped timing_sense "rise->fall, fall->rise = negative_unate" [expr {[ind::sense_of {{rise fall} {fall rise}}] eq "negative_unate"}] 1
case liberty_sense_flipped timing_sense "rise->rise, fall->fall = positive_unate" [expr {[ind::sense_of {{rise rise} {fall fall}}] eq "positive_unate"}] 1
case liberty_sense_flipped timing_sense "both = non_unate" [expr {[ind::sense_of {{rise rise} {rise fall}}] eq "non_unate"}] 1
case liberty_sense_flipped timing_sense "lib positive_unate vs bench negative_unate" [lindex [ind::cmp_eq positive_unate negative_unate] 0] 0
case liberty_sense_flipped timing_sense "lib negative_unate vs bench negative_unate" [lindex [ind::cmp_eq negative_unate negative_unate] 0] 1
# constraint boundary from the offset sweep: the margin crosses zero between two offsets
set b [ind::boundary {{0.1 0.02} {0.2 -0.02} {0.3 -0.05}}]
case "" constraint_sweep "margins +0.02/-0.02 at 0.1/0.2 -> 0.15" [expr {abs([dict get $b value] - 0.15) < 1e-9}] 1
set b [ind::boundary {{0.1 -0.02} {0.2 -0.03} {0.3 -0.05}}]
case "" constraint_sweep "all pass -> bound below the sweep" [expr {[dict get $b value] eq "" && [dict get $b bound] eq "<0.1"}] 1
puts "indep.gates: [llength $gates] gates, $ncase cases, $nwrong wrong"
exit [expr {$nwrong ? 1 : 0}]
