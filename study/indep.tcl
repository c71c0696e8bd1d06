# Independent check of the supply-noise study (issues 41, 47): shares no code with study/study.tcl or
# study/report.tcl. It reads what the report states (build/docs/study.md: the supply-model table,
# every chain row and every decap-sweep row of the corner) and the study's ngspice deck
# (build/study/table_CORNER.sp) as data, and
#   1. checks every supply element of the deck (RS_, LS_ in the supply, RG_, LG_ in the return, for
#      every chain and model) against the model the report states: exact, naming the element;
#   2. checks that the report and the deck hold the same circuits: every chain/model pair and every
#      decap-sweep size of the deck has its row in the report and every row of the report its circuit
#      in the deck (a row short on either side fails, naming it: the list of what is checked is never
#      taken from one side alone);
#   3. simulates every chain of the report under every stated supply model, and every decap-sweep
#      row (the reference chain with k extracted decap cells, m = k, on its local rails), with a
#      deck of its own (the indep/ runner: own .spiceinit, one thread), the circuit as the report
#      describes it (ideal source -> R-L -> local VDD, local VSS -> R-L -> ground, CL to local VSS,
#      the pre-driver on the ideal supply), and measures each figure type of the report itself:
#      delay (mean of both edges, 50 %-50 %), peak IDD, charge Q, droop, overshoot, ground bounce,
#      rail collapse per edge (the sweep: the worse edge); each within its tolerance of the report's
#      number (sind::tol below), or FAIL naming chain, corner, model and figure;
#   4. the other columns: a chain's area against the prBoundary (189/4) of its GDS (KLayout), the
#      sweep's decap area against the decap cell's LEF SIZE, its C against the decap cell's capacitance
#      measured here at the corner (a slow voltage ramp on its extracted netlist), and the "vs ref"
#      percentages against the report's own figures (within the rounding of the printed numbers).
#   tclsh study/indep.tcl CORNER REPORT.md DECK.sp OUTDIR [CHAIN...]   PASS/FAIL lines, exit 1 on a FAIL
#   (CHAIN...: simulate only these chains, for the damage tests; default every chain and the sweep)
set here [file dirname [file normalize [info script]]]
source $here/../indep/lib.tcl
source $here/../indep/deck.tcl
namespace eval sind {
    # tolerances: relative, with an absolute floor at about twice the report's resolution (it prints
    # ps to 0.1, mA and pC to 0.01, mV to 1); the rail voltages 10 %: the ringing peaks of the 2 nH
    # package model move by a few % with ngspice's time steps even when resolved (v2-areacap typ,
    # edge-2 overshoot alone: 42.4 mV with a 5 ps largest step, 41.4 with 1 ps, 42.8 with 0.5 ps and
    # reltol 1e-4; the session with trtol=1: 42.5). A factor of 2 fails for every figure above 2
    # floors (a rail figure above 4 mV).
    variable tol {delay {0.01 0.2} ipk {0.03 0.02} q {0.03 0.02} droop {0.10 2} over {0.10 2} gnd {0.10 2} rail {0.10 2} cdec {0.03 0.0002}}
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
# a number as printed with D decimals: the interval it stands for {lo hi}
proc sind::ival {s} {
    if {![string is double -strict $s]} { error "not a number: '$s'" }
    set d [expr {[string first . $s] < 0 ? 0 : [string length $s] - [string first . $s] - 1}]
    set h [expr {0.5*pow(10, -$d)}]
    return [list [expr {$s - $h}] [expr {$s + $h}]]
}
# 100 (a - b) / b over the intervals of the printed a and b: {lo hi}
proc sind::pct {a b} {
    lassign [sind::ival $a] a0 a1; lassign [sind::ival $b] b0 b1
    if {$b0 <= 0} { return {-Inf Inf} }
    return [list [expr {100.0*($a0-$b1)/$b1}] [expr {100.0*($a1-$b0)/$b0}]]
}
# the printed percentage P ("+1.2 %") within the interval {lo hi} (plus P's own rounding)
proc sind::pctok {p iv} {
    set p [string trim [string map {% ""} $p]]
    lassign [sind::ival $p] p0 p1
    lassign $iv lo hi
    return [expr {$p1 >= $lo && $p0 <= $hi}]
}
# the larger of two printed numbers, as printed (for the "vs ref" columns)
proc sind::pmax {a b} { expr {$a >= $b ? $a : $b} }
# the report: {models {name {R L}} rows {chain,model {figure value ...}} sweep {k {figure value ...}}}
# of CORNER's section. A table row whose supply model the report does not state is an error.
proc sind::report {f corner} {
    set t [ind::readf $f]
    set models {}
    foreach {- m r l} [regexp -all -inline -line {^\| (\w+) \| ([0-9.]+) \| ([0-9.]+) \| [^|]+ \|$} $t] { dict set models $m [list $r [expr {$l*1e-9}]] }
    if {![dict size $models]} { error "$f: no supply-model table" }
    set i [string first "\n## $corner (" $t]
    if {$i < 0} { error "$f: no section for corner $corner" }
    set j [string first "\n## " $t [expr {$i+4}]]
    set sec [string range $t $i [expr {$j < 0 ? "end" : $j}]]
    set rows {}; set sweep {}; set insw 0; set nsw 0
    foreach l [split $sec \n] {
        if {[regexp {^### Decap sweep, (\S+), (\w+) supply} $l -> c sm]} {
            if {$c ne $corner} { error "$f: decap sweep of $c in the $corner section" }
            set insw 1; incr nsw; set swmodel $sm; continue
        }
        if {![string match |* $l] || [regexp {^\|\s*-} $l]} continue
        set c [lmap x [split [string trim $l |] |] { string trim $x }]
        if {$insw} {
            if {[lindex $c 0] eq "decap cells"} continue
            if {[llength $c] != 8} { error "$f: decap sweep row of [llength $c] columns: $l" }
            lassign $c k cpf darea delay droop rail gnd ipk
            dict set sweep $k [dict create cpf $cpf darea $darea delay $delay droop $droop rail $rail gnd $gnd ipk $ipk]
            continue
        }
        if {[lindex $c 0] eq "chain"} continue
        if {[llength $c] != 14} continue
        if {![dict exists $models [lindex $c 1]]} { error "$f: row [lindex $c 0] under supply '[lindex $c 1]', a model the report does not state" }
        set v [list fingers [lindex $c 2] area [lindex $c 3] delay [lindex $c 4] vsref [lindex $c 5] ipkvs [lindex $c 12] droopvs [lindex $c 13]]
        foreach {k col} {ipk 6 q 7 droop 8 over 9 gnd 10 rail 11} {
            lassign [lmap x [split [lindex $c $col] /] { string trim $x }] a b
            lappend v ${k}1 $a ${k}2 $b
        }
        dict set rows [lindex $c 0],[lindex $c 1] $v
    }
    if {$nsw > 1} { error "$f: $nsw decap sweeps in the $corner section" }
    if {$nsw && ![dict exists $models $swmodel]} { error "$f: decap sweep under supply '$swmodel', a model the report does not state" }
    return [list $models $rows $sweep [expr {$nsw ? $swmodel : ""}]]
}
# the deck: supply elements {name value}, subckt -> file, per circuit tag its chain subckt (xc) and
# pre-driver multiplier (xp), and the decap instances {tag {subckt m}} (xd)
proc sind::deck {f} {
    set t [ind::readf $f]
    set el {}
    foreach {- n v} [regexp -all -inline -line {^((?:RS|LS|RG|LG)_\S+)\s+\S+\s+\S+\s+(\S+)\s*$} $t] { dict set el $n $v }
    set inc [regexp -all -inline -line {^\.include\s+(\S+)} $t]
    set sub {}
    foreach {- x} $inc {
        if {![file readable $x]} { error "$f: included file $x not readable" }
        foreach {- s} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [ind::readf $x]] { dict set sub $s $x }
    }
    set xc {}
    foreach {- tag s} [regexp -all -inline -line {^XC_(\S+)\s+.*\s(\S+)\s*$} $t] { dict set xc $tag $s }
    set xp {}
    foreach {- tag m} [regexp -all -inline -line {^XP_(\S+)\s+.*\sm=(\S+)\s*$} $t] { dict set xp $tag $m }
    set xd {}
    foreach {- tag s m} [regexp -all -inline -line {^XD_(\S+)\s+.*\s(\S+)\s+m=(\S+)\s*$} $t] { dict set xd $tag [list $s $m] }
    return [list $el $sub $xc $xp $xd]
}
# simulate the chain SUB (FILE) under model R L at CORNER, pre-driver x M, with DEC = {} or
# {decap-subckt file m} on the local rails: dict of the figures
proc sind::sim {dir corner tag sub file m R L {dec {}}} {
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
    if {[llength $dec]} {
        lassign $dec ds df dm
        if {$df ne $file} { append d ".include $df\n" }
        set dp [regexp -inline -line -nocase "^\\.subckt\\s+$ds\\s+(.*)$" [ind::readf $df]]
        set dmap [dict create VDD vl VSS gl]
        set dpp [lmap p [string trim [lindex $dp 1]] { if {![dict exists $dmap $p]} { error "$ds: pin $p not VDD/VSS" }; dict get $dmap $p }]
    }
    append d "VID vid 0 $vdd\nVDRV drv0 0 PWL(0 0 0.5n 0 0.6n $vdd [expr {0.5e-9+$per}] $vdd [expr {0.6e-9+$per}] 0)\nRDRV drv0 drv $rin\n"
    append d "XPRE $ipp dotaper_inv_hv_1 m=$m\n"
    # the supply: ideal source -> R -> L -> local VDD; local VSS -> R -> L -> ground (via a 0 V source)
    append d "VSUP vsup 0 $vdd\nR1 vsup a $R\nL1 a vl $L\nR2 gl b $R\nL2 b gret $L\nVRET gret 0 0\n"
    append d "XCH $cp $sub\nCLOAD out gl $cl\n"
    if {[llength $dec]} { append d "XDEC $dpp $ds m=$dm\n" }
    # reltol=1e-4 (the study's session: trtol=1): issue 47, at ngspice's default truncation-error
    # control the package model's ringing peaks came out 10-15 % low (the reference's edge-1 droop
    # 29.7 mV, 33.7 with a 1 ps largest step); the bench resolves them another way than the session.
    # (A 1 ps largest step costs 5x the run time and stopped some circuits at t = 10 fs, "timestep
    # too small".)
    append d ".option reltol=1e-4\n.tran 5p [expr {1e-9+2*$per}]\n"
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
    set need {}
    foreach e {1 2} { foreach k {din dout imin qq vlo vhi ghi glo rlo} { lappend need $k$e } }
    set res [sind::runonce $dir ${tag}_$corner $d $need]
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
    foreach k {ipk droop gnd rail} { dict set r $k [expr {max([dict get $r ${k}1], [dict get $r ${k}2])}] }
    return $r
}
# run deck D as TAG in DIR unless the same deck was already simulated there (a damage test judging
# another report) and its log holds every result NEED names; the results
proc sind::runonce {dir tag d need} {
    set f $dir/$tag
    if {[file exists $f.sp] && [file exists $f.log] && [ind::readf $f.sp] eq $d} {
        set res {}
        foreach {- k v} [regexp -all -inline -line {^\s*([a-z_0-9()]+)\s*=\s*([-+0-9.eE]+)} [ind::readf $f.log]] { if {![dict exists $res $k]} { dict set res $k $v } }
        if {[llength [lmap k $need {expr {[dict exists $res $k] ? [continue] : $k}}]] == 0} { return $res }
    }
    lassign [ind::run $dir $tag $d] res cpu log
    foreach k $need { if {![dict exists $res $k]} { error "ngspice gave no $k (see $dir/$tag.log)" } }
    return $res
}
# capacitance (pF) of one decap cell SUB (FILE) at CORNER, biased at VDD: the current step of a
# 0.1 V/ns ramp on its VDD pin (leakage before the ramp subtracted), C = dI / (dV/dt)
proc sind::cdec {dir corner sub file} {
    lassign [ind::corner $corner] sect vdd temp
    set dp [regexp -inline -line -nocase "^\\.subckt\\s+$sub\\s+(.*)$" [ind::readf $file]]
    set dmap [dict create VDD vd VSS 0]
    set dpp [lmap p [string trim [lindex $dp 1]] { if {![dict exists $dmap $p]} { error "$sub: pin $p not VDD/VSS" }; dict get $dmap $p }]
    set sl 1e8
    set d "* study indep decap C $corner\n.lib cornerMOShv.lib $sect\n.temp $temp\n.include $file\n"
    append d "VD vd 0 PWL(0 $vdd 2n $vdd 3n [expr {$vdd + 1e-9*$sl}])\nXD $dpp $sub\n.tran 1p 3n\n"
    append d ".meas tran i0 avg i(vd) from=1.5n to=2n\n.meas tran i1 avg i(vd) from=2.5n to=3n\n.end\n"
    set res [sind::runonce $dir cdec_$corner $d {i0 i1}]
    return [expr {-1e12*([dict get $res i1] - [dict get $res i0])/$sl}]
}
# the prBoundary (189/4) area (um2) of each GDS in FILES, read with KLayout: dict file -> area
proc sind::gdsarea {files} {
    set py {import sys, klayout.db as db
for f in sys.argv[1:]:
    ly = db.Layout(); ly.read(f)
    li = ly.find_layer(189, 4)
    tops = ly.top_cells()
    if li is None or len(tops) != 1:
        print("%s none" % f); continue
    b = db.Region(tops[0].begin_shapes_rec(li)).merged()
    print("%s %.6f" % (f, b.area() * ly.dbu * ly.dbu))
}
    set out [exec $::env(PYTHON_EXE) -c $py {*}$files 2>@1]
    set a {}
    foreach l [split [string trim $out] \n] { lassign $l f v; if {$v ne "none"} { dict set a $f $v } }
    return $a
}
if {[info exists ::gates_only]} return
lassign $argv corner rep deckf out
set only [lrange $argv 4 end]
if {$out eq ""} { sind::die "usage: study/indep.tcl CORNER REPORT.md DECK.sp OUTDIR [CHAIN...]" }
if {[catch {ind::corner $corner} e]} { sind::die $e }
foreach f [list $rep $deckf] { if {![file readable $f]} { sind::die "cannot read $f" } }
if {[catch {sind::report $rep $corner} rr]} { sind::die $rr }
lassign $rr models rows sweep swmodel
if {[catch {sind::deck $deckf} dd]} { sind::die $dd }
lassign $dd el sub xc xp xd
set bad 0; set nchk 0; set first ""
proc verdict {ok what msg} {
    global bad nchk first
    incr nchk
    if {$ok} { puts "PASS $what: $msg"; return }
    puts "FAIL $what: $msg"; incr bad
    if {$first eq ""} { set first "$what: [string range $msg 0 120]" }
}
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
verdict [expr {![llength $wrong] && $n}] "study supply elements $corner" [expr {[llength $wrong] || !$n ? "[llength $wrong] of $n differ from the report's supply model: [join [lrange $wrong 0 3] {; }]" : "all $n (R and L of supply and return, [dict size $xc] chain/model pairs) as the report states"}]
# 2. the same circuits on both sides: deck tag <chain>_<model> (chain with _ for -), sweep_d<k>_<model>
set chains {}
foreach key [dict keys $rows] { lassign [split $key ,] ch m; if {$ch ni $chains} { lappend chains $ch } }
set miss {}; set dsweep {}
foreach tag [dict keys $xc] {
    set m [lindex [split $tag _] end]; set c [join [lrange [split $tag _] 0 end-1] _]
    if {[regexp {^sweep_d(\d+)$} $c -> k]} {
        set dm [expr {[dict exists $xd $tag] ? [lindex [dict get $xd $tag] 1] : 0}]
        if {$dm != $k} { lappend miss "deck circuit $tag has $dm decap cells, not $k" }
        if {$m ne $swmodel} { lappend miss "deck sweep circuit $tag: the report's sweep is under '$swmodel'" }
        dict set dsweep $dm $tag
        if {![dict exists $sweep $dm]} { lappend miss "deck sweep circuit $tag ($dm decap cells): no row in the report's sweep" }
        continue
    }
    set found 0
    foreach ch $chains { if {[string map {- _} $ch] eq $c && [dict exists $rows $ch,$m]} { set found 1 } }
    if {!$found} { lappend miss "deck circuit $tag: no row in the report" }
}
foreach key [dict keys $rows] {
    lassign [split $key ,] ch m
    if {![dict exists $xc [string map {- _} $ch]_$m]} { lappend miss "report row $ch/$m: no circuit in the deck" }
}
foreach k [dict keys $sweep] { if {![dict exists $dsweep $k]} { lappend miss "report sweep row $k decap cells: no circuit in the deck" } }
if {![dict size $rows]} { lappend miss "no chain row in the report's $corner section" }
if {![dict size $sweep]} { lappend miss "no decap sweep in the report's $corner section" }
verdict [expr {![llength $miss]}] "study circuits $corner" [expr {[llength $miss] ? "[llength $miss] differ between report and deck: [join [lrange $miss 0 5] {; }]" : "report and deck hold the same [dict size $rows] chain/model rows and [dict size $sweep] decap-sweep sizes"}]
# 3. the chains, independently simulated
set sel [expr {[llength $only] ? $only : $chains}]
foreach ch $only { if {$ch ni $chains} { verdict 0 "study indep $ch $corner" "no such chain in the report" } }
set bench {}
foreach ch $chains {
    if {$ch ni $sel} continue
    foreach m [dict keys $models] {
        set tag [string map {- _} $ch]_$m
        set what "study indep $ch $corner $m"
        if {![dict exists $rows $ch,$m]} { verdict 0 $what "no row in the report"; continue }
        if {![dict exists $xc $tag] || ![dict exists $sub [dict get $xc $tag]] || ![dict exists $xp $tag]} { verdict 0 $what "no chain netlist in the deck"; continue }
        set s [dict get $xc $tag]
        lassign [dict get $models $m] R L
        if {[catch {sind::sim $out $corner $tag $s [dict get $sub $s] [dict get $xp $tag] $R $L} r]} { verdict 0 $what $r; continue }
        dict set bench $ch,$m $r
        set fails {}; set k 0
        foreach {key kind} {delay delay ipk1 ipk ipk2 ipk q1 q q2 q droop1 droop droop2 droop over1 over over2 over gnd1 gnd gnd2 gnd rail1 rail rail2 rail} {
            incr k
            lassign [sind::cmp $kind [dict get $r $key] [dict get $rows $ch,$m $key]] ok msg
            if {!$ok} { lappend fails "$key $msg" }
        }
        verdict [expr {![llength $fails]}] $what [expr {[llength $fails] ? "[llength $fails] of $k figures differ: [join $fails {; }]" : "all $k figures (delay, peak IDD, Q, droop, overshoot, ground bounce, rail collapse per edge) within tolerance of the report (delay [format %.1f [dict get $r delay]] ps, peak IDD e2 [format %.2f [dict get $r ipk2]] mA, rail collapse e2 [format %.0f [dict get $r rail2]] mV)"}]
    }
}
# 3b. the decap sweep, independently simulated (only with no CHAIN given, or "sweep")
if {![llength $only] || "sweep" in $only} {
    set cd ""
    foreach k [lsort -integer [dict keys $sweep]] {
        set what "study indep sweep $k decap cells $corner $swmodel"
        if {![dict exists $dsweep $k]} { verdict 0 $what "no circuit in the deck"; continue }
        set tag [dict get $dsweep $k]
        set s [dict get $xc $tag]
        lassign [dict get $models $swmodel] R L
        set dec {}
        if {$k} {
            lassign [dict get $xd $tag] ds dm
            if {![dict exists $sub $ds]} { verdict 0 $what "decap subckt $ds not in the deck's includes"; continue }
            set dec [list $ds [dict get $sub $ds] $dm]
            if {$cd eq ""} {
                if {[catch {sind::cdec $out $corner $ds [dict get $sub $ds]} cd]} { verdict 0 "study indep decap C $corner" $cd; set cd "" }
            }
        }
        if {[catch {sind::sim $out $corner $tag $s [dict get $sub $s] [dict get $xp $tag] $R $L $dec} r]} { verdict 0 $what $r; continue }
        set fails {}; set n 0
        foreach key {delay droop rail gnd ipk} {
            incr n
            lassign [sind::cmp $key [dict get $r $key] [dict get $sweep $k $key]] ok msg
            if {!$ok} { lappend fails "$key $msg" }
        }
        if {$k && $cd ne ""} {
            incr n
            lassign [sind::cmp cdec [expr {$k*$cd}] [dict get $sweep $k cpf]] ok msg
            if {!$ok} { lappend fails "C pF $msg (decap cell [format %.4g [expr {$cd*1e3}]] fF here)" }
        }
        verdict [expr {![llength $fails]}] $what [expr {[llength $fails] ? "[llength $fails] of $n figures differ: [join $fails {; }]" : "all $n figures (delay, worst droop, rail collapse, ground bounce, peak IDD[expr {$k ? ", C" : ""}]) within tolerance of the report (delay [format %.1f [dict get $r delay]] ps, droop [format %.0f [dict get $r droop]] mV)"}]
    }
}
# 4. areas (GDS prBoundary of every chain, LEF SIZE of the decap cell) and the "vs ref" columns
set afail {}; set na 0
set gds {}
foreach key [dict keys $rows] {
    lassign [split $key ,] ch m
    set tag [string map {- _} $ch]_$m
    if {![dict exists $xc $tag] || ![dict exists $sub [dict get $xc $tag]]} continue
    set g [file dirname [dict get $sub [dict get $xc $tag]]]/chain.gds
    if {![file readable $g]} { lappend afail "$ch: no $g" } else { dict set gds $key $g }
}
set ga [expr {[dict size $gds] ? [sind::gdsarea [lsort -unique [dict values $gds]]] : {}}]
dict for {key g} $gds {
    incr na
    lassign [split $key ,] ch m
    if {![dict exists $ga $g]} { lappend afail "$ch: no prBoundary (189/4) in $g"; continue }
    lassign [sind::ival [dict get $rows $key area]] a0 a1
    set a [dict get $ga $g]
    if {$a < $a0 - 1e-6 || $a > $a1 + 1e-6} { lappend afail "$ch/$m area [dict get $rows $key area] um2, the GDS prBoundary [format %.3f $a] um2" }
}
set dxs [lsort -unique [lmap {t v} $xd {lindex $v 0}]]
foreach ds $dxs {
    set lef [file dirname [expr {[dict exists $sub $ds] ? [dict get $sub $ds] : "."}]]/cell.lef
    if {![file readable $lef] || ![regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [ind::readf $lef] -> w h]} { lappend afail "decap $ds: no LEF SIZE in $lef"; continue }
    dict for {k v} $sweep {
        incr na
        lassign [sind::ival [dict get $v darea]] a0 a1
        set a [expr {$k*$w*$h}]
        if {$a < $a0 - 1e-6 || $a > $a1 + 1e-6} { lappend afail "sweep $k: decap area [dict get $v darea] um2, $k x LEF $w x $h = [format %.2f $a] um2" }
    }
}
if {![llength $dxs]} { lappend afail "no decap instance in the deck" }
verdict [expr {![llength $afail] && $na}] "study areas $corner" [expr {[llength $afail] || !$na ? "[llength $afail] of $na differ: [join [lrange $afail 0 4] {; }]" : "all $na (chain rows against their GDS prBoundary, sweep rows against the decap cell's LEF SIZE) as printed"}]
set pfail {}; set np 0
set refname [lindex $chains 0]
foreach key [dict keys $rows] {
    lassign [split $key ,] ch m
    if {![dict exists $rows $refname,$m]} { lappend pfail "no $refname/$m row"; continue }
    set rr [dict get $rows $refname,$m]; set r [dict get $rows $key]
    foreach {col a b} [list vsref [dict get $r delay] [dict get $rr delay] \
        ipkvs [sind::pmax [dict get $r ipk1] [dict get $r ipk2]] [sind::pmax [dict get $rr ipk1] [dict get $rr ipk2]] \
        droopvs [sind::pmax [dict get $r droop1] [dict get $r droop2]] [sind::pmax [dict get $rr droop1] [dict get $rr droop2]]] {
        incr np
        if {[catch {sind::pctok [dict get $r $col] [sind::pct $a $b]} ok]} { lappend pfail "$ch/$m $col: $ok"; continue }
        if {!$ok} { lappend pfail "$ch/$m $col [dict get $r $col], from the row's figures [format %+.2f [expr {100.0*($a-$b)/$b}]] %" }
    }
}
verdict [expr {![llength $pfail] && $np}] "study vs-ref columns $corner" [expr {[llength $pfail] || !$np ? "[llength $pfail] of $np differ: [join [lrange $pfail 0 4] {; }]" : "all $np (delay, peak IDD, droop against $refname) agree with the printed figures"}]
# the last line names the verdict of the whole corner (tests/stamps.sh shows it)
if {$bad} { puts "FAIL study indep $corner: $bad of $nchk checks failed (first: $first)"; exit 1 }
puts "study indep $corner: all $nchk checks passed (supply elements, circuits, [expr {$nchk-4}] chain/model and sweep simulations, areas, vs-ref columns)"
