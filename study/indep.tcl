# Independent check of the supply-noise study (issue 41): shares no code with study/study.tcl or
# study/report.tcl. It reads what the report states (build/docs/study.md: the supply-model table
# and the rows of the chains it checks) and the study's ngspice deck (build/study/table_CORNER.sp)
# as data, and
#   1. checks every supply element of the deck (RS_, LS_ in the supply, RG_, LG_ in the return, for
#      every chain and model) against the model the report states: exact, naming the element;
#   2. simulates the chains it checks (default: the reference and v1-tapered) under every stated
#      supply model with a deck of its own (the indep/ runner: own .spiceinit, one thread), the
#      circuit as the report describes it (ideal source -> R-L -> local VDD, local VSS -> R-L ->
#      ground, CL to local VSS, the pre-driver on the ideal supply), and measures each figure type
#      of the report itself: delay (mean of both edges, 50 %-50 %), peak IDD, charge Q, droop,
#      overshoot, ground bounce, rail collapse per edge; each within its tolerance of the report's
#      number (study::tol below), or FAIL naming chain, corner, model and figure.
#   tclsh study/indep.tcl CORNER REPORT.md DECK.sp OUTDIR [CHAIN...]   PASS/FAIL lines, exit 1 on a FAIL
set here [file dirname [file normalize [info script]]]
source $here/../indep/lib.tcl
source $here/../indep/deck.tcl
namespace eval sind {
    # tolerances: relative, with an absolute floor at about twice the report's resolution (it prints
    # ps to 0.1, mA and pC to 0.01, mV to 1); the rail voltages 10 %: the ringing peaks of the 2 nH
    # package model move by up to 10 % with ngspice's time steps (measured on the reference, typ:
    # droop on edge 1 29.7 mV with a 5 ps largest step, 33.7 with 1 ps, 34.1 at reltol 1e-5), and a
    # session of 19 circuits steps differently from one circuit alone. A factor of 2 fails for every
    # figure above 2 floors (a rail figure above 4 mV).
    variable tol {delay {0.01 0.2} ipk {0.03 0.02} q {0.03 0.02} droop {0.10 2} over {0.10 2} gnd {0.10 2} rail {0.10 2}}
    # the circuit the report states (docs/study.md "Case" and "Supply model"): pre-driver
    # dotaper_inv_hv_1 x max(1, round(first stage / 3)) on the ideal supply, its input a 0.1 ns
    # ramp through 10 ohm rising at 0.5 ns and falling at 10.5 ns; each edge's window the 10 ns from the
    # start of its ramp
    variable per 10e-9
    variable rin 10
    variable cl 5e-12
}
proc sind::die {m} { puts stderr "study indep: $m"; exit 2 }
# one comparison: {pass message}
proc sind::cmp {kind bench rep} {
    variable tol
    lassign [dict get $tol $kind] rel floor
    set lim [expr {max($rel*abs($rep), $floor)}]
    return [list [expr {abs($bench - $rep) <= $lim}] "bench [format %.4g $bench] report $rep (limit [format %.3g $lim])"]
}
# the report: {models {name {R L}} rows {chain,model {delay ps ipk1 ipk2 q1 q2 ...}}} of CORNER's section
proc sind::report {f corner} {
    set t [ind::readf $f]
    set models {}
    foreach {- m r l} [regexp -all -inline -line {^\| (\w+) \| ([0-9.]+) \| ([0-9.]+) \| [^|]+ \|$} $t] { dict set models $m [list $r [expr {$l*1e-9}]] }
    if {![dict size $models]} { error "$f: no supply-model table" }
    set i [string first "\n## $corner (" $t]
    if {$i < 0} { error "$f: no section for corner $corner" }
    set j [string first "\n## " $t [expr {$i+4}]]
    set sec [string range $t $i [expr {$j < 0 ? "end" : $j}]]
    set rows {}
    foreach l [split $sec \n] {
        set c [lmap x [split [string trim $l |] |] { string trim $x }]
        if {[llength $c] < 14 || ![dict exists $models [lindex $c 1]]} continue
        set v [list delay [lindex $c 4]]
        foreach {k col} {ipk 6 q 7 droop 8 over 9 gnd 10 rail 11} {
            lassign [lmap x [split [lindex $c $col] /] { string trim $x }] a b
            lappend v ${k}1 $a ${k}2 $b
        }
        dict set rows [lindex $c 0],[lindex $c 1] $v
    }
    return [list $models $rows]
}
# the deck: supply elements {name value}, and per chain tag its subckt, netlist file, first stage
proc sind::deck {f} {
    set t [ind::readf $f]
    set el {}
    foreach {- n v} [regexp -all -inline -line {^((?:RS|LS|RG|LG)_\S+)\s+\S+\s+\S+\s+(\S+)\s*$} $t] { dict set el $n $v }
    set inc [regexp -all -inline -line {^\.include\s+(\S+)} $t]
    set sub {}
    foreach {- x} $inc {
        foreach {- s} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [ind::readf $x]] { dict set sub $s $x }
    }
    set xc {}
    foreach {- tag s} [regexp -all -inline -line {^XC_(\S+)\s+.*\s(\S+)\s*$} $t] { dict set xc $tag $s }
    set xp {}
    foreach {- tag m} [regexp -all -inline -line {^XP_(\S+)\s+.*\sm=(\S+)\s*$} $t] { dict set xp $tag $m }
    return [list $el $sub $xc $xp]
}
# simulate CHAIN (tag prefix) under model R L at CORNER: dict of the figures
proc sind::sim {dir corner tag sub file m R L} {
    variable per; variable rin; variable cl
    lassign [ind::corner $corner] sect vdd temp
    set inv [ind::pex dotaper_inv_hv_1]
    set pins [regexp -inline -line -nocase "^\\.subckt\\s+$sub\\s+(.*)$" [ind::readf $file]]
    set pins [string trim [lindex $pins 1]]
    set map [dict create IN in OUT out VDD vl VSS gl]
    set cp [lmap p $pins { if {![dict exists $map $p]} { error "$sub: pin $p not IN/OUT/VDD/VSS" }; dict get $map $p }]
    set ip [regexp -inline -line -nocase {^\.subckt\s+dotaper_inv_hv_1\s+(.*)$} [ind::readf $inv]]
    set ipm [dict create A drv Y in VDD vid VSS 0]
    set ipp [lmap p [string trim [lindex $ip 1]] { dict get $ipm $p }]
    set h [expr {$vdd/2.0}]
    set d "* study indep $tag $corner\n.lib cornerMOShv.lib $sect\n.temp $temp\n.option method=gear\n"
    append d ".include $inv\n.include $file\n"
    append d "VID vid 0 $vdd\nVDRV drv0 0 PWL(0 0 0.5n 0 0.6n $vdd [expr {0.5e-9+$per}] $vdd [expr {0.6e-9+$per}] 0)\nRDRV drv0 drv $rin\n"
    append d "XPRE $ipp dotaper_inv_hv_1 m=$m\n"
    # the supply: ideal source -> R -> L -> local VDD; local VSS -> R -> L -> ground (via a 0 V source)
    append d "VSUP vsup 0 $vdd\nR1 vsup a $R\nL1 a vl $L\nR2 gl b $R\nL2 b gret $L\nVRET gret 0 0\n"
    append d "XCH $cp $sub\nCLOAD out gl $cl\n"
    append d ".tran 5p [expr {1e-9+2*$per}]\n"
    foreach e {1 2} {
        set a [expr {0.5e-9 + ($e-1)*$per}]; set b [expr {$a + $per}]
        set w "from=$a to=$b"
        set inedge [expr {$e == 1 ? "fall" : "rise"}]
        append d ".meas tran din$e when v(in)=$h $inedge=1\n"
        append d ".meas tran dout$e when v(out)=$h cross=[expr {$e}]\n"
        append d ".meas tran imin$e min i(vsup) $w\n.meas tran qq$e integ i(vsup) $w\n"
        append d ".meas tran vlo$e min v(vl) $w\n.meas tran vhi$e max v(vl) $w\n"
        append d ".meas tran ghi$e max v(gl) $w\n.meas tran glo$e min v(gl) $w\n"
        append d ".meas tran rlo$e min par('v(vl)-v(gl)') $w\n"
    }
    append d ".end\n"
    # the same deck already simulated in DIR (a damage test judging another report): its results
    set f $dir/${tag}_$corner
    if {[file exists $f.sp] && [file exists $f.log] && [ind::readf $f.sp] eq $d && [regexp -line {^rlo2\s*=} [ind::readf $f.log]]} {
        set res {}
        foreach {- k v} [regexp -all -inline -line {^\s*([a-z_0-9()]+)\s*=\s*([-+0-9.eE]+)} [ind::readf $f.log]] { if {![dict exists $res $k]} { dict set res $k $v } }
    } else { lassign [ind::run $dir ${tag}_$corner $d] res cpu log }
    set need {}
    foreach e {1 2} { foreach k {din dout imin qq vlo vhi ghi glo rlo} { lappend need $k$e } }
    foreach k $need { if {![dict exists $res $k]} { error "ngspice gave no $k (see $dir/${tag}_$corner.log)" } }
    set r [dict create]
    set dl {}
    foreach e {1 2} {
        lappend dl [expr {[dict get $res dout$e] - [dict get $res din$e]}]
        dict set r ipk$e [expr {-1e3*[dict get $res imin$e]}]
        dict set r q$e [expr {-1e12*[dict get $res qq$e]}]
        dict set r droop$e [expr {1e3*($vdd - [dict get $res vlo$e])}]
        dict set r over$e [expr {1e3*([dict get $res vhi$e] - $vdd)}]
        dict set r gnd$e [expr {1e3*max([dict get $res ghi$e], -[dict get $res glo$e])}]
        dict set r rail$e [expr {1e3*($vdd - [dict get $res rlo$e])}]
    }
    dict set r delay [expr {1e12*([lindex $dl 0] + [lindex $dl 1])/2.0}]
    return $r
}
if {[info exists ::gates_only]} return
lassign $argv corner rep deckf out
set chains [lrange $argv 4 end]
if {$out eq ""} { sind::die "usage: study/indep.tcl CORNER REPORT.md DECK.sp OUTDIR [CHAIN...]" }
if {![llength $chains]} { set chains {ref-leastarea v1-tapered} }
if {[catch {ind::corner $corner} e]} { sind::die $e }
foreach f [list $rep $deckf] { if {![file readable $f]} { sind::die "cannot read $f" } }
if {[catch {sind::report $rep $corner} rr]} { sind::die $rr }
lassign $rr models rows
lassign [sind::deck $deckf] el sub xc xp
set bad 0
# 1. every supply element of the deck against the stated model
set wrong {}; set n 0
foreach tag [dict keys $xc] {
    set m [lindex [split $tag _] end]
    if {![dict exists $models $m]} { lappend wrong "XC_$tag: model '$m' not in the report"; continue }
    lassign [dict get $models $m] R L
    foreach {p v} [list RS $R LS $L RG $R LG $L] {
        incr n
        set k ${p}_$tag
        if {![dict exists $el $k]} { lappend wrong "$k missing"; continue }
        if {abs([dict get $el $k] - $v) > 1e-9*abs($v)} { lappend wrong "$k = [format %g [dict get $el $k]], the report states [format %g $v]" }
    }
}
set nchk 1; set first ""
if {[llength $wrong] || !$n} {
    set first "supply elements"
    puts "FAIL study supply elements $corner: [llength $wrong] of $n differ from the report's supply model: [join [lrange $wrong 0 3] {; }]"; incr bad
} else { puts "PASS study supply elements $corner: all $n (R and L of supply and return, [dict size $xc] chain/model pairs) as the report states" }
# 2. the chains, independently simulated
foreach ch $chains {
    set t0 [string map {- _} $ch]
    foreach m [dict keys $models] {
        set tag ${t0}_$m
        set what "study indep $ch $corner $m"
        incr nchk
        if {![dict exists $rows $ch,$m]} { puts "FAIL $what: no row in the report"; incr bad; if {$first eq ""} { set first "$ch $m: no row" }; continue }
        if {![dict exists $xc $tag] || ![dict exists $sub [dict get $xc $tag]]} { puts "FAIL $what: no chain netlist in the deck"; incr bad; if {$first eq ""} { set first "$ch $m: no netlist" }; continue }
        set s [dict get $xc $tag]
        lassign [dict get $models $m] R L
        if {[catch {sind::sim $out $corner $tag $s [dict get $sub $s] [dict get $xp $tag] $R $L} r]} { puts "FAIL $what: $r"; incr bad; if {$first eq ""} { set first "$ch $m: $r" }; continue }
        set fails {}; set k 0
        foreach {key kind} {delay delay ipk1 ipk ipk2 ipk q1 q q2 q droop1 droop droop2 droop over1 over over2 over gnd1 gnd gnd2 gnd rail1 rail rail2 rail} {
            incr k
            lassign [sind::cmp $kind [dict get $r $key] [dict get $rows $ch,$m $key]] ok msg
            if {!$ok} { lappend fails "$key $msg" }
        }
        if {[llength $fails]} { puts "FAIL $what: [llength $fails] of $k figures differ: [join $fails {; }]"; incr bad; if {$first eq ""} { set first "$ch $m: [lindex $fails 0]" } } \
        else { puts "PASS $what: all $k figures (delay, peak IDD, Q, droop, overshoot, ground bounce, rail collapse per edge) within tolerance of the report (delay [format %.1f [dict get $r delay]] ps, peak IDD e2 [format %.2f [dict get $r ipk2]] mA, rail collapse e2 [format %.0f [dict get $r rail2]] mV)" }
    }
}
# the last line names the verdict of the whole corner (tests/stamps.sh shows it)
if {$bad} { puts "FAIL study indep $corner: $bad of $nchk checks failed (first: $first)"; exit 1 }
puts "study indep $corner: all $nchk checks passed (supply elements, [expr {$nchk-1}] chain/model simulations)"
