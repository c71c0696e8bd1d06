# Dotaper characterization of the sequential cells (issue 14), called by char/bench.tcl for a
# cell of kind seq (cells/<cell>/<cell>.seq, char/seq.tcl). From the C-extracted netlist
# (parallel fingers merged as in char/bench.tcl) with ngspice:
#  - arc tables on the 7x7 grid (related-pin slew x load): ff CLK->Q/Q_N (rising_edge), RESET_B->Q/Q_N
#    (clear), SET_B->Q/Q_N (preset); latch GATE->Q (rising_edge) and D->Q (combinational);
#    clock gate CLK->GCLK (combinational). Delay 50 %-50 %, transition 20-80 %, internal energy
#    (VDD energy of the edge less C*VDD^2 of the load on a rising output). One deck per related-pin
#    slew holding one cell copy per output and load.
#  - constraints on a coarse 2x2 grid (constrained-pin slew x related-pin slew, seq::cslews) by
#    bisection of the offset, all cases of one corner in one deck per bisection step. Pass criterion
#    of one offset: the output reaches the value it must capture and its delay from the clock (or
#    from D for a latch) is at most 10 % above the reference with the data settled long before
#    (setup, recovery, latch setup, clock-gate setup of an enable rising); the output does not move
#    off its rail by 10 % of VDD (removal, hold of a latch, clock-gate hold of an enable rising and
#    setup of an enable falling); for a flip-flop's hold: the old value is captured within the 10 %
#    bound. min_pulse_width the same way on the pulse width (smallest slew).
#  - input capacitance (input charge per edge / VDD) and leakage in one determined state.
source [file dirname [info script]]/common.tcl

namespace eval seqb {
    variable tstep 5e-11
    # bisection and constraint recheck decks: 100 ps maximum step (the PWL corners are
    # breakpoints; the 10 % delay criterion is some 80 ps at typ)
    variable btstep 1e-10
    # reltol 1e-4, as the tables of char/bench.tcl. With ngspice's default 1e-3 the delays depended
    # on the deck's grouping (its time steps): the reference CLK->Q delay of dfrbp_hv_2's falling-D
    # setup case was 420.5 ps in the bench's 4-copy deck and 402.3 ps in seqresim's 24-copy deck
    # (1e-4: 403.0 and 403.1 ps; a 10 ps step: 403.0 and 403.0 ps), which moved the 10 % criterion
    # by 18 ps and the setup across seqresim's 25 ps margin. 1e-4 costs about 1.5 x the time.
    variable opts ".option reltol=1e-4"
    # constraint grid (ns, 20-80 %): constrained-pin slew x related-pin slew
    variable cslews {0.06 0.7}
    # bisection: offset interval (ns) and steps (resolution (hi-lo)/2^n)
    variable lo -0.8
    variable hi 1.6
    variable nbis 7
    variable degrade 0.10
    # one arc window (ns) beyond the input ramp
    variable W 8.0
}
proc seqb::ramp {slew} { expr {$slew/0.6} }
# PWL of one input: init value (0/1), events {t v} (50 % crossing at t, ns), slew (ns)
proc seqb::pwl {vdd init events slew} {
    set pts [list 0 [expr {$init*$vdd}]]; set prev $init; set tl 0.0
    foreach ev [lsort -real -index 0 $events] {
        lassign $ev t v es
        if {$es eq ""} { set es $slew }
        set r [ramp $es]
        if {$v == $prev} continue
        set a [expr {max($t - $r/2, $tl + 0.001)}]; set b [expr {$a + $r}]
        lappend pts [format %.4fn $a] [expr {$prev*$vdd}] [format %.4fn $b] [expr {$v*$vdd}]
        set prev $v; set tl $b
    }
    return "PWL([join $pts { }])"
}
# one deck: copies are dicts {name pins {pin {init events slew}} loads {out pF} meas {lines}}
# where meas lines use %k for the copy suffix; returns dict meas-name -> value
proc seqb::run {cell corner pex dir tag copies tend {tstep ""}} {
    if {$tstep eq ""} { set tstep $seqb::tstep }
    # large groups of copies as several decks (bench::maxdev, char/bench.tcl)
    set parts [bench::chunks $copies [bench::ndev $pex] $bench::maxdev]
    if {[llength $parts] > 1} {
        set out {}; set i 0
        foreach part $parts {
            set out [dict merge $out [run $cell $corner $pex $dir ${tag}_c$i $part $tend $tstep]]
            incr i
        }
        return $out
    }
    lassign [spice::corner $corner] lib vdd temp
    set pins [spice::pins $pex $cell]
    set d "* dotaper seq char $cell $corner\n[spice::header $corner].include [file normalize $pex]\n"
    set m ""
    foreach c $copies {
        set k [dict get $c name]
        set map [dict create VDD vd_$k VSS 0]
        append d "VD$k vd_$k 0 $vdd\n"
        dict for {p v} [dict get $c pins] {
            lassign $v init ev sl
            dict set map $p in${p}_$k
            append d "VI${p}_$k in${p}_$k 0 [pwl $vdd $init $ev $sl]\n"
        }
        foreach o [seq::outs $cell] {
            dict set map $o o${o}_$k
            set cl [expr {[dict exists $c loads $o] ? [dict get $c loads $o] : 0.001}]
            append d "C${o}_$k o${o}_$k 0 ${cl}p\n"
        }
        append d [bench::inst $k $cell $pins $map]
        foreach l [dict get $c meas] { append m "[string map [list %k $k] $l]\n" }
    }
    append d "$m$seqb::opts\n.tran $tstep ${tend}n\n.end\n"
    char::writefile $dir/$tag.sp $d
    return [spice::run $dir $tag.sp]
}
proc seqb::get {res name} {
    set n [string tolower $name]
    if {![dict exists $res $n]} { return "" }
    return [dict get $res $n]
}
# measurement lines: delay from pin P edge (rise|fall) after td to output O edge; transition;
# value at a time; max/min over a window; supply energy and input charge over a window
proc seqb::m_delay {nm p pd o od td} {
    return ".meas tran ${nm}_%k trig v(in${p}_%k) val=%h td=${td}n $pd=1 targ v(o${o}_%k) val=%h td=${td}n $od=1"
}
proc seqb::m_tran {nm o od td} {
    if {$od eq "rise"} { return ".meas tran ${nm}_%k trig v(o${o}_%k) val=%lo td=${td}n rise=1 targ v(o${o}_%k) val=%hi td=${td}n rise=1" }
    return ".meas tran ${nm}_%k trig v(o${o}_%k) val=%hi td=${td}n fall=1 targ v(o${o}_%k) val=%lo td=${td}n fall=1"
}
proc seqb::m_at {nm o t} { return ".meas tran ${nm}_%k find v(o${o}_%k) at=${t}n" }
proc seqb::m_ext {nm f o t0 t1} { return ".meas tran ${nm}_%k $f v(o${o}_%k) from=${t0}n to=${t1}n" }
proc seqb::m_en {nm t0 t1} { return ".meas tran ${nm}_%k integ i(VD%k) from=${t0}n to=${t1}n" }
proc seqb::m_q {nm p t0 t1} { return ".meas tran ${nm}_%k integ i(VI${p}_%k) from=${t0}n to=${t1}n" }
# (string map takes the first key that matches at each position: %hi and %lo before %h, or "%hi"
# becomes "<VDD/2>i" and the transition is measured from 20 % to 50 %; issue 23)
proc seqb::lvl {lines vdd} { lmap l $lines { string map [list %hi [expr {0.8*$vdd}] %lo [expr {0.2*$vdd}] %h [expr {$vdd/2}]] $l } }

# ---- arcs ---------------------------------------------------------------------------
# One stimulus per cell (every table arc on one copy, all outputs loaded by the table load):
# inputs {pin {init events}} with events {t v table|ds} (the related pin's edges at the table
# slew, set-up edges at char::ds_slew); edges to measure {arc e pinedge outedge t0 t1};
# arcs {in out type sense}. Internal energy of an edge goes to the arc of the output that
# rises (the one whose load the supply charges; the other arc of that edge gets 0, so that
# OpenSTA, which adds every output's internal power, counts the edge once).
proc seqb::arcdefs {cell {W 10.0}} {
    set s [seq::spec $cell]
    # first edge at ramp + 4 ns: every window, which starts a ramp before its edge, starts 3 ns
    # after the set-up edges at 1.0-1.3 ns (at 2.4 ns slew, a start at 0 took in the reset
    # release: CLK->Q rise_power 41-63 % high; issue 23)
    set t [lmap i {0 1 2 3 4 5 6 7 8 9} { expr {$W - $seqb::W + 4.0 + $i*$W} }]
    set h [expr {$W/2}]
    switch [dict get $s type] {
        ff {
            lassign [list [dict get $s clock] [dict get $s data] [dict get $s clear]] C D R
            set S [expr {[dict exists $s preset] ? [dict get $s preset] : ""}]
            lassign [dict get $s outs] Q QN
            # CLK: capture 1 at t0, 0 at t2, 1 at t4; D falls at t1+W/2, rises at t3+W/2 (CLK low);
            # RESET_B: released at 1 ns, falls at t5 (clear), rises at t6; SET_B falls at t7, rises at t8
            set in [list $C [list 0 [list [list [lindex $t 0] 1 table] [list [lindex $t 1] 0 table] [list [lindex $t 2] 1 table] [list [lindex $t 3] 0 table] [list [lindex $t 4] 1 table]]] \
                $D [list 1 [list [list [expr {[lindex $t 1]+$h}] 0 ds] [list [expr {[lindex $t 3]+$h}] 1 ds]]] \
                $R [list 0 [list {1.0 1 ds} [list [lindex $t 5] 0 table] [list [lindex $t 6] 1 table]]]]
            set arcs [list [list $C $Q rising_edge non_unate] [list $C $QN rising_edge non_unate] \
                [list $R $Q clear positive_unate] [list $R $QN clear negative_unate]]
            set edges [list [list 0 1 rise rise [lindex $t 0] [lindex $t 1]] [list 1 1 rise fall [lindex $t 0] [lindex $t 1]] \
                [list 0 2 rise fall [lindex $t 2] [lindex $t 3]] [list 1 2 rise rise [lindex $t 2] [lindex $t 3]] \
                [list 2 1 fall fall [lindex $t 5] [lindex $t 6]] [list 3 1 fall rise [lindex $t 5] [lindex $t 6]]]
            set qpins [list $C [list [list rise [lindex $t 0] [lindex $t 1]] [list fall [lindex $t 1] [expr {[lindex $t 1]+$h}]]] \
                $D [list [list fall [expr {[lindex $t 1]+$h}] [lindex $t 2]] [list rise [expr {[lindex $t 3]+$h}] [lindex $t 4]]] \
                $R [list [list fall [lindex $t 5] [lindex $t 6]] [list rise [lindex $t 6] [lindex $t 7]]]]
            set tend [lindex $t 7]
            if {$S ne ""} {
                lappend in $S [list 1 [list [list [lindex $t 7] 0 table] [list [lindex $t 8] 1 table]]]
                lappend arcs [list $S $Q preset negative_unate] [list $S $QN preset positive_unate]
                lappend edges [list 4 1 fall rise [lindex $t 7] [lindex $t 8]] [list 5 1 fall fall [lindex $t 7] [lindex $t 8]]
                lappend qpins $S [list [list fall [lindex $t 7] [lindex $t 8]] [list rise [lindex $t 8] [lindex $t 9]]]
                set tend [lindex $t 9]
            }
        }
        latch {
            lassign [list [dict get $s enable] [dict get $s data] [dict get $s outs]] G D Q
            # GATE open until 1 ns with D=0; D=1 at 1.3 ns; GATE opens at t0 (Q rises), closes at
            # t1; D=0 at t1+W/2; GATE opens at t2 (Q falls) and stays open: D rises at t3, falls at t4
            # (input-charge windows start 2.5 ns before their edge: no earlier edge of the pin inside)
            set in [list $G [list 1 [list {1.0 0 ds} [list [lindex $t 0] 1 table] [list [lindex $t 1] 0 table] [list [lindex $t 2] 1 table]]] \
                $D [list 0 [list {1.3 1 ds} [list [expr {[lindex $t 1]+$h}] 0 ds] [list [lindex $t 3] 1 table] [list [lindex $t 4] 0 table]]]]
            set arcs [list [list $G $Q rising_edge non_unate] [list $D $Q combinational positive_unate]]
            set edges [list [list 0 1 rise rise [lindex $t 0] [lindex $t 1]] [list 0 2 rise fall [lindex $t 2] [lindex $t 3]] \
                [list 1 1 rise rise [lindex $t 3] [lindex $t 4]] [list 1 2 fall fall [lindex $t 4] [lindex $t 5]]]
            set qpins [list $G [list [list rise [lindex $t 0] [lindex $t 1]] [list fall [lindex $t 1] [expr {[lindex $t 1]+$h}]]] \
                $D [list [list rise [lindex $t 3] [lindex $t 4]] [list fall [lindex $t 4] [lindex $t 5]]]]
            set tend [lindex $t 5]
        }
        icg {
            lassign [list [dict get $s clock] [dict get $s enable] [dict get $s outs]] C E Q
            # enabled; CLK rises at t0, falls at t1; GATE falls at t2, rises at t3 (CLK low)
            set in [list $C [list 0 [list [list [lindex $t 0] 1 table] [list [lindex $t 1] 0 table]]] \
                $E [list 1 [list [list [lindex $t 2] 0 ds] [list [lindex $t 3] 1 ds]]]]
            set arcs [list [list $C $Q combinational positive_unate]]
            set edges [list [list 0 1 rise rise [lindex $t 0] [lindex $t 1]] [list 0 2 fall fall [lindex $t 1] [lindex $t 2]]]
            set qpins [list $C [list [list rise [lindex $t 0] [lindex $t 1]] [list fall [lindex $t 1] [lindex $t 2]]] \
                $E [list [list fall [lindex $t 2] [lindex $t 3]] [list rise [lindex $t 3] [lindex $t 4]]]]
            set tend [lindex $t 4]
        }
    }
    return [dict create in $in arcs $arcs edges $edges qpins $qpins tend $tend]
}
# Input-pin internal energy (issue 23): per table slew, copies in which the clock (enable) pin
# and the data pin toggle at the table slew while no output moves, one copy per stored value d0
# (0 and 1): the energy of an edge is the mean over the copies that have it (a clock pin's
# internal_power has no `when`, so it stands for every state). pindefs CELL W D0 returns inputs as
# arcdefs, edges {pin edge t tnext} (the edge at t, its window ending before the ramp of the edge at
# tnext), outputs {out value} that must stay put from `from` to `tend`, and the `when` of each
# pin's internal_power: the state it was measured in, written only where it is not the state in
# which the pin switches the output (see seqb::arcs for the clock pin's energy and its arcs).
#   ff:    D = d0; CLK rises and falls twice (the first rise captures d0; measured: the second
#          pair), then D toggles and returns with CLK low (master transparent)
#                                                     -> CLK no when, D when "!CLK"
#   latch: D = Q = d0; GATE opens and closes, then D toggles and returns with GATE closed
#                                                     -> GATE no when, D when "!GATE"
#   icg:   d0 = 0: GATE = 0; CLK rises and falls (GCLK stays low), then GATE rises and falls with
#          CLK low; d0 = 1: GATE = 1 with CLK low (held low: a clock edge would pass), GATE falls
#          and rises                                  -> CLK no when, GATE when "!CLK"
proc seqb::pindefs {cell W {d0 0}} {
    set s [seq::spec $cell]
    set t [lmap i {0 1 2 3 4 5 6 7} { expr {$W - $seqb::W + 4.0 + $i*$W} }]
    lassign $t t0 t1 t2 t3 t4 t5 t6
    set n0 [expr {!$d0}]
    set e1 [expr {$d0 ? "fall" : "rise"}]; set e2 [expr {$d0 ? "rise" : "fall"}]
    switch [dict get $s type] {
        ff {
            lassign [list [dict get $s clock] [dict get $s data] [dict get $s clear]] C D R
            lassign [dict get $s outs] Q QN
            set in [list $C [list 0 [list [list $t0 1 table] [list $t1 0 table] [list $t2 1 table] [list $t3 0 table]]] \
                $D [list $d0 [list [list $t4 $n0 table] [list $t5 $d0 table]]] $R [list 0 {{1.0 1 ds}}]]
            if {[dict exists $s preset]} { lappend in [dict get $s preset] [list 1 {}] }
            # with d0 = 1 the first clock edge moves Q (reset value 0): the outputs stay put from t1
            return [dict create in $in edges [list [list $C rise $t2 $t3] [list $C fall $t3 $t4] [list $D $e1 $t4 $t5] [list $D $e2 $t5 $t6]] \
                stay [list $Q $d0 $QN $n0] from [expr {$d0 ? $t1 : 3.0}] tend $t6 when [list $C "" $D "!$C"]]
        }
        latch {
            lassign [list [dict get $s enable] [dict get $s data] [dict get $s outs]] G D Q
            set in [list $G [list 1 [list {1.0 0 ds} [list $t0 1 table] [list $t1 0 table]]] $D [list $d0 [list [list $t2 $n0 table] [list $t3 $d0 table]]]]
            return [dict create in $in edges [list [list $G rise $t0 $t1] [list $G fall $t1 $t2] [list $D $e1 $t2 $t3] [list $D $e2 $t3 $t4]] \
                stay [list $Q $d0] from 3.0 tend $t4 when [list $G "" $D "!$G"]]
        }
        icg {
            lassign [list [dict get $s clock] [dict get $s enable] [dict get $s outs]] C E Q
            if {$d0} {
                set in [list $C [list 0 {}] $E [list 1 [list [list $t2 0 table] [list $t3 1 table]]]]
                set edges [list [list $E fall $t2 $t3] [list $E rise $t3 $t4]]
            } else {
                set in [list $C [list 0 [list [list $t0 1 table] [list $t1 0 table]]] $E [list 0 [list [list $t2 1 table] [list $t3 0 table]]]]
                set edges [list [list $C rise $t0 $t1] [list $C fall $t1 $t2] [list $E rise $t2 $t3] [list $E fall $t3 $t4]]
            }
            return [dict create in $in edges $edges stay [list $Q 0] from 3.0 tend $t4 when [list $C "" $E "!$C"]]
        }
    }
}
proc seqb::arcs {cell corner pex dir loads {slews ""} {only0 0}} {
    lassign [spice::corner $corner] lib vdd temp
    if {$slews eq ""} { set slews $char::slews }
    set arcs [dict get [arcdefs $cell] arcs]
    array set T {}; set qs {}; set PE {}
    set si 0
    foreach s $slews {
        # window of one edge: the ramp plus 8 ns
        set def [arcdefs $cell [expr {[ramp $s] + $seqb::W}]]
        if {$only0} {
            # the first arc only (char/resim.tcl): its edges and its input's charge, the deck
            # ending after its last edge window
            set e0 [lmap e [dict get $def edges] { expr {[lindex $e 0] == 0 ? $e : [continue]} }]
            dict set def edges $e0
            set p0 [lindex [dict get $def arcs] 0 0]
            dict set def qpins [list $p0 [dict get [dict get $def qpins] $p0]]
            dict set def tend [expr {max([tcl::mathfunc::max {*}[lmap e $e0 { lindex $e 5 }]], [tcl::mathfunc::max {*}[lmap q [dict get $def qpins $p0] { lindex $q 2 }]]) + 0.5}]
        }
        # inputs at this table slew
        set pins {}; set evslew {}
        dict for {p v} [dict get $def in] {
            lassign $v init ev
            dict set pins $p [list $init [lmap e $ev { lassign $e a b k; list $a $b [expr {$k eq "table" ? $s : $char::ds_slew}] }] 0]
        }
        set copies {}
        set r [ramp $s]; set rq [expr {max($r, [ramp $char::ds_slew])}]
        if {!$only0} {
            # the input pins' own energy (seqb::pindefs), on copies of their own (stored 0 and 1)
            set pds [lmap d0 {0 1} { pindefs $cell [expr {$r + $seqb::W}] $d0 }]
            set pdw [dict get [lindex $pds 0] when]
            set vi 0
            foreach pd $pds {
                set pp {}
                dict for {p v} [dict get $pd in] {
                    lassign $v init ev
                    dict set pp $p [list $init [lmap e $ev { lassign $e a b k; list $a $b [expr {$k eq "table" ? $s : $char::ds_slew}] }] 0]
                }
                set m {}; set j 0
                foreach pe [dict get $pd edges] {
                    lassign $pe p ed ta tb
                    lappend m [m_en p$j [expr {$ta - $r/2 - 0.05}] [expr {$tb - $r/2 - 0.1}]]
                    incr j
                }
                foreach {o v} [dict get $pd stay] { lappend m [m_ext px$o max $o [dict get $pd from] [dict get $pd tend]] [m_ext pn$o min $o [dict get $pd from] [dict get $pd tend]] }
                lappend copies [dict create name pp$vi pins $pp loads {} meas [lvl $m $vdd]]
                incr vi
            }
        }
        set li 0
        foreach cl $loads {
            set m {}
            foreach ed [dict get $def edges] {
                lassign $ed ai e pe oe t0 t1
                lassign [lindex $arcs $ai] ip op
                set td [expr {$t0 - [ramp $s]}]
                # energy from the start of the edge's ramp to before the next edge's ramp (at 2.4 ns
                # slew the window ended 1.5 ns into the falling clock's ramp; issue 23)
                lappend m [m_delay d${ai}_$e $ip $pe $op $oe $td] [m_tran t${ai}_$e $op $oe $td] \
                    [m_en e${ai}_$e [expr {$t0 - $r/2 - 0.05}] [expr {$t1 - $r/2 - 0.1}]] [m_at s${ai}_$e $op [expr {$t1 - $r/2 - 0.15}]]
            }
            if {$li == 0} {
                foreach {p l} [dict get $def qpins] {
                    set j 0
                    foreach q $l { lassign $q qd a b; lappend m [m_q q${p}_$j $p [expr {$a - 2.5}] [expr {$b - $rq/2 - 0.1}]]; incr j }
                }
            }
            set ld {}; foreach o [seq::outs $cell] { lappend ld $o $cl }
            lappend copies [dict create name l$li pins $pins loads $ld meas [lvl $m $vdd]]
            incr li
        }
        # (an end time on a PWL corner of the grid gave "timestep too small" at the last point:
        # the deck ends 0.37 ns later)
        set res [run $cell $corner $pex $dir arcs_s$si $copies [expr {[dict get $def tend] + 0.37}]]
        # pin energies at this slew: EP(pin,edge) pJ; the outputs must not have moved
        array unset EP; array unset EPS
        if {!$only0} {
            set vi 0
            foreach pd $pds {
                set j 0
                foreach pe [dict get $pd edges] {
                    lassign $pe p ed
                    set x [get $res p${j}_pp$vi]
                    if {$x eq ""} { error "$cell $corner: no pin energy of $p $ed (stored $vi; see $dir/arcs_s$si.log)" }
                    lappend EPS($p,$ed) [expr {-$x*$vdd*1e12}]
                    incr j
                }
                foreach {o v} [dict get $pd stay] {
                    set hi [get $res px${o}_pp$vi]; set lo [get $res pn${o}_pp$vi]
                    if {$hi eq "" || $lo eq ""} { error "$cell $corner: no output excursion of $o in the pin-energy copy (stored $vi; see $dir/arcs_s$si.log)" }
                    if {($v && $lo < 0.9*$vdd) || (!$v && $hi > 0.1*$vdd)} { error "$cell $corner: $o moved in the pin-energy copy (stored $vi: min $lo, max $hi V; see $dir/arcs_s$si.log)" }
                }
                incr vi
            }
            foreach k [array names EPS] { set EP($k) [bench::mean $EPS($k)]; dict lappend PE $k $EP($k) }
        }
        set li 0
        foreach cl $loads {
            set k l$li
            foreach ed [dict get $def edges] {
                lassign $ed ai e pe oe; lassign [lindex $arcs $ai] ip
                foreach q {d t e s} { set M($q) [get $res ${q}${ai}_${e}_$k]; if {$M($q) eq ""} { error "$cell $corner: no result ${q}${ai}_${e}_$k (see $dir/arcs_s$si.log)" } }
                set want [expr {$oe eq "rise" ? $vdd : 0}]
                if {abs($M(s) - $want) > 0.02*$vdd} { error "$cell $corner: [lindex $arcs $ai 0]->[lindex $arcs $ai 1] $oe not settled at the end of its window (load $cl pF, $dir/arcs_s$si.log)" }
                # one output: the edge's energy on its arc (less C*VDD^2 when it rises); two
                # outputs switching on one edge: on the rising one's arc only (see above)
                if {[llength [seq::outs $cell]] == 1} { set en [expr {-$M(e)*$vdd - ($oe eq "rise" ? $cl*1e-12*$vdd*$vdd : 0.0)}] } \
                else { set en [expr {$oe eq "rise" ? -$M(e)*$vdd - $cl*1e-12*$vdd*$vdd : 0.0}] }
                # the related pin's own energy of this edge, where its internal_power has no `when`
                # (the clock pin): OpenSTA adds it on every edge, so the arc holds the rest
                if {$en != 0.0 && [info exists EP($ip,$pe)] && [dict get $pdw $ip] eq ""} { set en [expr {$en - $EP($ip,$pe)*1e-12}] }
                lappend T($ai,cell_$oe) [expr {$M(d)*1e9}]
                lappend T($ai,${oe}_transition) [expr {$M(t)*1e9}]
                lappend T($ai,${oe}_power) [expr {$en*1e12}]
            }
            if {$li == 0} {
                foreach {p l} [dict get $def qpins] {
                    set j 0
                    foreach q $l {
                        set x [get $res q${p}_${j}_$k]
                        if {$x eq ""} { error "$cell $corner: no input charge of $p (see $dir/arcs_s$si.log)" }
                        dict lappend qs $p [lindex $q 0] [expr {abs($x)/$vdd*1e12}]
                        incr j
                    }
                }
            }
            incr li
        }
        incr si
    }
    set out {}
    set ai 0
    foreach a $arcs {
        lassign $a ip op type sense
        set d [dict create in $ip out $op type $type sense $sense]
        foreach k {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} { if {[info exists T($ai,$k)]} { dict set d $k $T($ai,$k) } }
        dict set out $ai $d
        incr ai
    }
    # pin energies: {rise list, fall list (per slew, pJ), when}
    set pinpower {}
    if {!$only0} {
        dict for {p w} $pdw { dict set pinpower $p [list [dict get $PE $p,rise] [dict get $PE $p,fall] $w] }
    }
    # pin capacitance: {mean rise, mean fall, min/max rise, min/max fall} (pF)
    set pincap {}
    dict for {p l} $qs {
        set r {}; set f {}
        foreach {qd x} $l { if {$qd eq "rise"} { lappend r $x } else { lappend f $x } }
        dict set pincap $p [list [bench::mean $r] [bench::mean $f] [tcl::mathfunc::min {*}$r] [tcl::mathfunc::max {*}$r] [tcl::mathfunc::min {*}$f] [tcl::mathfunc::max {*}$f]]
    }
    return [list $out $pincap $pinpower]
}

# ---- constraints by bisection -----------------------------------------------------------
# a case: dict {pin related type edge cs rs kind} and stim(x) -> copy; check(res, k) -> pass
# Every case is built by seqb::case: inputs, the measured output and the criterion:
#   cap:  output O must end at value V (its 50 % crossing from the trigger pin's edge at tc within
#         (1 + degrade) x the reference delay);   stay: output O must stay at V (10 % of VDD)
proc seqb::cases {cell} {
    set s [seq::spec $cell]; set cs $seqb::cslews
    set tc 7.0; set L {}
    switch [dict get $s type] {
        ff {
            lassign [list [dict get $s clock] [dict get $s data] [dict get $s clear]] C D R
            set S [expr {[dict exists $s preset] ? [dict get $s preset] : ""}]
            set Q [lindex [dict get $s outs] 0]
            set side [expr {$S ne "" ? [list $S {1 {} 0.06}] : {}}]
            foreach a $cs { foreach b $cs {
                # setup, D rising (capture 1 from 0: reset until 1 ns) / falling (capture 0 from 1:
                # capture at 2 ns, CLK low from 5 ns); offset x = D before CLK
                lappend L [dict create pin $D related $C type setup_rising edge rise cs $a rs $b crit {cap rise} trig $C out $Q \
                    stim [list $C "0 {{$tc 1}} $b" $D "0 {{\[expr {$tc-\$x}\] 1}} $a" $R "0 {{1.0 1}} 0.06" {*}$side]]
                lappend L [dict create pin $D related $C type setup_rising edge fall cs $a rs $b crit {cap fall} trig $C out $Q \
                    stim [list $C "0 {{2.0 1} {4.0 0} {$tc 1}} $b" $D "1 {{\[expr {$tc-\$x}\] 0}} $a" $R "0 {{1.0 1}} 0.06" {*}$side]]
                # hold: the value before the D edge must be captured; x = D after CLK
                lappend L [dict create pin $D related $C type hold_rising edge rise cs $a rs $b crit {cap fall} trig $C out $Q \
                    stim [list $C "0 {{2.0 1} {4.0 0} {$tc 1}} $b" $D "1 {{4.5 0} {\[expr {$tc+\$x}\] 1}} $a" $R "0 {{1.0 1}} 0.06" {*}$side]]
                lappend L [dict create pin $D related $C type hold_rising edge fall cs $a rs $b crit {cap rise} trig $C out $Q \
                    stim [list $C "0 {{$tc 1}} $b" $D "0 {{4.5 1} {\[expr {$tc+\$x}\] 0}} $a" $R "0 {{1.0 1}} 0.06" {*}$side]]
                # recovery: RESET_B released x before CLK, D=1: capture 1; removal: released x after
                # CLK: Q stays 0
                lappend L [dict create pin $R related $C type recovery_rising edge rise cs $a rs $b crit {cap rise} trig $C out $Q \
                    stim [list $C "0 {{$tc 1}} $b" $D "1 {} 0.06" $R "0 {{\[expr {$tc-\$x}\] 1}} $a" {*}$side]]
                lappend L [dict create pin $R related $C type removal_rising edge rise cs $a rs $b crit {stay 0} trig $C out $Q \
                    stim [list $C "0 {{$tc 1}} $b" $D "1 {} 0.06" $R "0 {{\[expr {$tc+\$x}\] 1}} $a" {*}$side]]
                if {$S ne ""} {
                    # set: recovery (D=0: capture 0 after release), removal (Q stays 1)
                    lappend L [dict create pin $S related $C type recovery_rising edge rise cs $a rs $b crit {cap fall} trig $C out $Q \
                        stim [list $C "0 {{$tc 1}} $b" $D "0 {} 0.06" $R "1 {} 0.06" $S "0 {{\[expr {$tc-\$x}\] 1}} $a"]]
                    lappend L [dict create pin $S related $C type removal_rising edge rise cs $a rs $b crit {stay 1} trig $C out $Q \
                        stim [list $C "0 {{$tc 1}} $b" $D "0 {} 0.06" $R "1 {} 0.06" $S "0 {{\[expr {$tc+\$x}\] 1}} $a"]]
                }
            } }
            set m [lindex $cs 0]
            # pulse widths (x = width): CLK high (capture 1), CLK low (capture 1 after a captured 0),
            # RESET_B low (clear a captured 1)
            lappend L [dict create pin $C related $C type mpw_high edge rise cs $m rs $m crit {cap rise} trig $C out $Q \
                stim [list $C "0 {{$tc 1} {\[expr {$tc+\$x}\] 0}} $m" $D "1 {} 0.06" $R "0 {{1.0 1}} 0.06" {*}$side]]
            lappend L [dict create pin $C related $C type mpw_low edge rise cs $m rs $m crit {cap rise} trig $C out $Q \
                stim [list $C "0 {{2.0 1} {\[expr {$tc-\$x}\] 0} {$tc 1}} $m" $D "0 {{3.0 1}} 0.06" $R "0 {{1.0 1}} 0.06" {*}$side]]
            lappend L [dict create pin $R related $R type mpw_low edge fall cs $m rs $m crit {end 0} trig $R out $Q \
                stim [list $C "0 {{2.0 1}} 0.06" $D "1 {} 0.06" $R "0 {{1.0 1} {$tc 0} {\[expr {$tc+\$x}\] 1}} $m" {*}$side]]
            if {$S ne ""} {
                lappend L [dict create pin $S related $S type mpw_low edge fall cs $m rs $m crit {end 1} trig $S out $Q \
                    stim [list $C "0 {{2.0 1}} 0.06" $D "0 {} 0.06" $R "0 {{1.0 1}} 0.06" $S "1 {{$tc 0} {\[expr {$tc+\$x}\] 1}} $m"]]
            }
        }
        latch {
            lassign [list [dict get $s enable] [dict get $s data] [dict get $s outs]] G D Q
            foreach a $cs { foreach b $cs {
                # setup: D edge x before GATE falls, Q must follow D within the bound from D
                lappend L [dict create pin $D related $G type setup_falling edge rise cs $a rs $b crit {cap rise} trig $D out $Q \
                    stim [list $G "1 {{$tc 0}} $b" $D "0 {{\[expr {$tc-\$x}\] 1}} $a"]]
                lappend L [dict create pin $D related $G type setup_falling edge fall cs $a rs $b crit {cap fall} trig $D out $Q \
                    stim [list $G "1 {{$tc 0}} $b" $D "1 {{\[expr {$tc-\$x}\] 0}} $a"]]
                # hold: D edge x after GATE falls, Q must not move
                lappend L [dict create pin $D related $G type hold_falling edge rise cs $a rs $b crit {stay 0} trig $D out $Q \
                    stim [list $G "1 {{$tc 0}} $b" $D "0 {{\[expr {$tc+\$x}\] 1}} $a"]]
                lappend L [dict create pin $D related $G type hold_falling edge fall cs $a rs $b crit {stay 1} trig $D out $Q \
                    stim [list $G "1 {{$tc 0}} $b" $D "1 {{\[expr {$tc+\$x}\] 0}} $a"]]
            } }
            set m [lindex $cs 0]
            lappend L [dict create pin $G related $G type mpw_high edge rise cs $m rs $m crit {cap rise} trig $G out $Q \
                stim [list $G "1 {{2.0 0} {$tc 1} {\[expr {$tc+\$x}\] 0}} $m" $D "0 {{3.0 1}} 0.06"]]
        }
        icg {
            lassign [list [dict get $s clock] [dict get $s enable] [dict get $s outs]] C E Q
            foreach a $cs { foreach b $cs {
                # setup of an enable rising: the pulse passes; of an enable falling: blocked
                lappend L [dict create pin $E related $C type setup_rising edge rise cs $a rs $b crit {cap rise} trig $C out $Q \
                    stim [list $C "0 {{$tc 1} {[expr {$tc+4}] 0}} $b" $E "0 {{\[expr {$tc-\$x}\] 1}} $a"]]
                lappend L [dict create pin $E related $C type setup_rising edge fall cs $a rs $b crit {stay 0} trig $C out $Q \
                    stim [list $C "0 {{$tc 1} {[expr {$tc+4}] 0}} $b" $E "1 {{\[expr {$tc-\$x}\] 0}} $a"]]
                # hold: an enable rising after the edge must not pass the pulse; falling must not cut it
                lappend L [dict create pin $E related $C type hold_rising edge rise cs $a rs $b crit {stay 0} trig $C out $Q \
                    stim [list $C "0 {{$tc 1} {[expr {$tc+4}] 0}} $b" $E "0 {{\[expr {$tc+\$x}\] 1}} $a"]]
                lappend L [dict create pin $E related $C type hold_rising edge fall cs $a rs $b crit {cap rise} trig $C out $Q \
                    stim [list $C "0 {{$tc 1} {[expr {$tc+4}] 0}} $b" $E "1 {{\[expr {$tc+\$x}\] 0}} $a"]]
            } }
        }
    }
    return $L
}
# inputs of a case at offset x
proc seqb::casepins {c x} {
    set p {}
    foreach {pin v} [dict get $c stim] { lassign [subst $v] i e s; dict set p $pin [list $i $e $s] }
    return $p
}
# measurement lines of a case (edge at tc = 7 ns; a clock gate's pulse ends at tc + 4 ns)
proc seqb::casemeas {c x} {
    set tc 7.0
    lassign [dict get $c crit] kind v
    set o [dict get $c out]
    switch $kind {
        cap {
            # trigger: the clock edge at tc (the D edge for a latch setup)
            set tpin [dict get $c trig]
            if {[dict get $c type] eq "setup_falling"} { set tdir [dict get $c edge]; set td [expr {$tc - $x - 1.5}] } \
            else { set tdir rise; set td [expr {$tc - 1.5}] }
            return [list [m_delay d $tpin $tdir $o $v $td] [m_at f $o [expr {$tc + 3.8}]]]
        }
        stay { return [list [m_ext mx max $o [expr {$tc - 1.0}] [expr {$tc + 3.8}]] [m_ext mn min $o [expr {$tc - 1.0}] [expr {$tc + 3.8}]]] }
        end { return [list [m_at f $o [expr {$tc + 4.5}]]] }
    }
}
proc seqb::casepass {c res k ref vdd} {
    lassign [dict get $c crit] kind v
    switch $kind {
        cap {
            set d [get $res d_$k]; set f [get $res f_$k]
            if {$d eq "" || $f eq ""} { return 0 }
            if {abs($f - ($v eq "rise" ? $vdd : 0)) > 0.1*$vdd} { return 0 }
            if {$ref ne "" && $d > (1.0 + $seqb::degrade)*$ref} { return 0 }
            return 1
        }
        stay {
            set mx [get $res mx_$k]; set mn [get $res mn_$k]
            if {$mx eq "" || $mn eq ""} { return 0 }
            return [expr {$v ? $mn > 0.9*$vdd : $mx < 0.1*$vdd}]
        }
        end { set f [get $res f_$k]; return [expr {$f ne "" && abs($f - $v*$vdd) < 0.1*$vdd}] }
    }
}
# bisection of every case at once. Returns a list of results (ns), one per case.
proc seqb::constraints {cell corner pex dir} {
    lassign [spice::corner $corner] lib vdd temp
    set cases [cases $cell]
    set n [llength $cases]; set tend 12.37
    # offsets: setup/recovery/hold/removal on [lo, hi]; pulse widths on [0.02, hi]
    set lo {}; set hi {}
    foreach c $cases { lappend lo [expr {[string match mpw* [dict get $c type]] ? 0.02 : $seqb::lo}]; lappend hi $seqb::hi }
    # step 0: the reference delay, data settled 2 ns before the upper bound
    set copies {}
    set i 0
    foreach c $cases {
        if {[lindex [dict get $c crit] 0] eq "cap"} {
            set x [expr {[lindex $hi $i] + 2.0}]
            lappend copies [dict create name c${i}r pins [casepins $c $x] loads {} meas [lvl [casemeas $c $x] $vdd]]
        }
        incr i
    }
    set res [run $cell $corner $pex $dir bis0 $copies $tend $seqb::btstep]
    set ref {}
    set i 0
    foreach c $cases {
        set r [expr {[lindex [dict get $c crit] 0] eq "cap" ? [get $res d_c${i}r] : ""}]
        if {[lindex [dict get $c crit] 0] eq "cap" && $r eq ""} { error "$cell $corner: [dict get $c type] [dict get $c pin] [dict get $c edge]: no reference delay (see $dir/bis0.log)" }
        lappend ref $r
        incr i
    }
    set lo0 $lo; set hi0 $hi
    for {set it 1} {$it <= $seqb::nbis} {incr it} {
        set copies {}; set mid {}
        set i 0
        foreach c $cases {
            set x [expr {([lindex $lo $i] + [lindex $hi $i])/2}]; lappend mid $x
            lappend copies [dict create name c${i}m pins [casepins $c $x] loads {} meas [lvl [casemeas $c $x] $vdd]]
            incr i
        }
        set res [run $cell $corner $pex $dir bis$it $copies $tend $seqb::btstep]
        set i 0
        foreach c $cases {
            if {[casepass $c $res c${i}m [lindex $ref $i] $vdd]} { lset hi $i [lindex $mid $i] } else { lset lo $i [lindex $mid $i] }
            incr i
        }
    }
    # the result is the passing end of the final interval; a bound never moved means the
    # criterion changed outside the interval (widen seqb::lo / seqb::hi)
    set out {}
    foreach c $cases h $hi r $ref l $lo h0 $hi0 l0 $lo0 {
        if {$h == $h0} { error "$cell $corner: [dict get $c type] [dict get $c pin] [dict get $c edge]: fails at every offset up to $h0 ns (see $dir)" }
        if {$l == $l0} { error "$cell $corner: [dict get $c type] [dict get $c pin] [dict get $c edge]: passes down to $l0 ns (widen seqb::lo)" }
        set d [dict remove $c stim crit trig out]
        dict set d value $h
        if {$r ne ""} { dict set d ref [expr {$r*1e9}] }
        lappend out $d
    }
    return $out
}
# leakage in one state that fixes every node (reset asserted / latch open)
proc seqb::leak {cell corner pex dir} {
    lassign [spice::corner $corner] lib vdd temp
    set s [seq::spec $cell]
    switch [dict get $s type] {
        ff { set st [list [dict get $s clock] 0 [dict get $s data] 0 [dict get $s clear] 0]; if {[dict exists $s preset]} { lappend st [dict get $s preset] 1 } }
        latch { set st [list [dict get $s enable] 1 [dict get $s data] 0] }
        icg { set st [list [dict get $s clock] 0 [dict get $s enable] 0] }
    }
    set pins [spice::pins $pex $cell]
    set d [bench::deckhead $cell $corner $pex]
    set map [dict create VDD vd VSS 0]
    foreach {p b} $st { dict set map $p [expr {$b ? "vhi" : "0"}] }
    foreach o [seq::outs $cell] { dict set map $o o$o }
    append d "VDUM dum 0 0\nVD vd 0 $vdd\n[bench::inst L $cell $pins $map].option abstol=$bench::leakabstol\n.dc VDUM 0 1 1\n.meas dc lk find i(VD) at=0\n.end\n"
    char::writefile $dir/leak.sp $d
    set res [spice::run $dir leak.sp]
    set lg [char::readfile $dir/leak.log]
    if {[regexp -line {^.*(stepping failed|[Nn]o convergence|[Tt]imestep too small).*$} $lg msg]} { error "$cell $corner: leakage DC did not converge: [string trim $msg]" }
    if {![dict exists $res lk]} { error "$cell $corner: no leakage result (see $dir/leak.log)" }
    set w [join [lmap {p b} $st { expr {$b ? $p : "!$p"} }] &]
    return [dict create $w [expr {-[dict get $res lk]*$vdd*1e12}]]
}
proc seqb::cell {cell corner dir pex0} {
    file mkdir $dir/$cell
    set pex $dir/$cell/reduced.spice
    lassign [char::reduce $pex0 $cell] text nin nout
    char::writefile $pex "* reduced from [file normalize $pex0]: $nin -> $nout devices\n$text"
    lassign [spice::corner $corner] lib vdd temp
    set data [dict create cell $cell corner $corner kind seq vdd $vdd temp $temp devices [list $nin $nout] \
        slews $char::slews loads [char::loads $cell] cslews $seqb::cslews leak [leak $cell $corner $pex0 $dir/$cell]]
    lassign [arcs $cell $corner $pex $dir/$cell [char::loads $cell]] arcs pincap pinpower
    dict set data arcs $arcs
    dict set data pincap $pincap
    dict set data pinpower $pinpower
    dict set data constraints [constraints $cell $corner $pex $dir/$cell]
    return $data
}
