# indep/seqsim.tcl: the sequential cells of the independent bench (cells/<cell>/<cell>.seq:
# ff, latch, icg). Each measurement is one copy of the cell with its own sources; every copy
# first sets its state (ff: clear, then a clock pulse capturing d0; latch: gate open on d0;
# icg: gate level with the clock low), then the measured edge comes at TC.
# Constraint criterion (own): at offset x the case PASSES when
#   delay kind (setup, recovery, ff hold, latch setup, icg setup of an enable rising and hold of
#   an enable falling): the output reaches the value it must take, and its delay from the
#   related edge (latch setup: from the D edge) is at most 10 % above the delay of the same case
#   with x = 3 ns (reference);
#   rail kind (removal, latch hold, icg setup of an enable falling and hold of an enable rising):
#   the output stays within 10 % of VDD of its rail from the related edge to the end.
# The constraint is the smallest passing offset: 5 offsets L + {-1.5,-0.75,0,0.75,1.5} x tol
# around the Liberty value L (tol = max(25 ps, 10 % of L)); the bench value is where the margin
# (delay/ref - 1.1, or excursion/VDD - 0.1) crosses zero between the last failing and the first
# passing offset (linear), or a bound when all pass or all fail.
# min_pulse_width: the same on the pulse width (50 %-50 %); criterion for a capturing pulse (ff
# clock high or low, latch gate high): the delay criterion above from the pulse's capturing edge
# (reference: a 2 ns pulse); for clear/preset pulses: the output ends at the value the pulse sets,
# within 10 % of VDD. At the fastest table slew (min_pulse_width) and at the largest constraint
# slew (min_pulse_width_slow).
namespace eval ind {
    variable TC 5.0
    variable sfast 0.06
    variable offs {-1 0 1}
    variable xref 2.0
    # transient step: ngspice's largest step (ns); edges are refined by its error control
    variable tstep 0.1
    # constraint copies: one circuit per copy (copy) or per swept case (group)
    variable subgroup copy
}
proc ind::seqparse {s} {
    set d [dict create]
    foreach {k v} $s { dict set d $k $v }
    return $d
}
# pins of a copy: dict pin -> {init events}; events {t50 value slew}
proc ind::seqbase {spec d0} {
    set type [dict get $spec type]
    set p [dict create]
    switch $type {
        ff {
            dict set p [dict get $spec clock] [list 0 [list [list 1.0 1 0.06] [list 2.0 0 0.06]]]
            dict set p [dict get $spec data] [list $d0 {}]
            dict set p [dict get $spec clear] [list 0 [list [list 0.5 1 0.06]]]
            if {[dict exists $spec preset]} { dict set p [dict get $spec preset] [list 1 {}] }
        }
        latch {
            dict set p [dict get $spec enable] [list 1 [list [list 1.0 0 0.06]]]
            dict set p [dict get $spec data] [list $d0 {}]
        }
        icg {
            dict set p [dict get $spec clock] [list 0 {}]
            dict set p [dict get $spec enable] [list $d0 {}]
        }
    }
    return $p
}
proc ind::addev {pinsv pin t v s} {
    upvar $pinsv p
    lassign [dict get $p $pin] init evs
    lappend evs [list $t $v $s]
    dict set p $pin [list $init $evs]
}
proc ind::setinit {pinsv pin v} {
    upvar $pinsv p
    lassign [dict get $p $pin] init evs
    dict set p $pin [list $v $evs]
}
# the deck of a sequential cell
proc ind::seqdeck {cell corner lib cg V seqtext} {
    variable TC; variable sfast; variable offs; variable xref; variable cother; variable tstep
    set spec [seqparse $seqtext]
    set type [dict get $spec type]
    set outs [dict get $spec outs]
    set Q [lindex $outs 0]
    set ins [lmap p [pins $cg] { expr {[attr $p direction] eq "input" ? [name $p] : [continue]} }]
    set copies {}
    set tmax 1.0
    # ---- arcs of the Liberty (timing groups of the outputs)
    set arcs [arcs $lib $cg]
    foreach a $arcs {
        set ai [dict get $a ai]; set o [dict get $a out]; set p [dict get $a pin]; set tt [dict get $a type]
        lassign [lindex [dict values [dict get $a tabs]] 0] i1 i2
        foreach {pt sc} [points $i1 $i2 $ai [llength $arcs]] {
            lassign $sc s c
            set tmax [expr {max($tmax, [settle $a $s $c])}]
            # the cases: {d0 events-setter idir dn}
            set cases {}
            switch -glob -- "$type,$tt,$p" {
                ff,rising_edge,* {
                    foreach dn {1 0} { lappend cases [list [expr {!$dn}] [list [dict get $spec data] 2.5 $dn $sfast] [list $p $TC 1 $s] rise [list [dict get $spec data] $dn]] }
                }
                ff,clear,* { lappend cases [list 1 {} [list $p $TC 0 $s] fall {}] }
                ff,preset,* { lappend cases [list 0 {} [list $p $TC 0 $s] fall {}] }
                latch,rising_edge,* {
                    foreach dn {1 0} { lappend cases [list [expr {!$dn}] [list [dict get $spec data] 2.5 $dn $sfast] [list $p $TC 1 $s] rise [list [dict get $spec data] $dn]] }
                }
                latch,combinational,* {
                    foreach dn {1 0} { lappend cases [list [expr {!$dn}] [list [dict get $spec enable] 2.5 1 $sfast] [list $p $TC $dn $s] [expr {$dn ? "rise" : "fall"}] [list [dict get $spec data] $dn]] }
                }
                icg,combinational,* {
                    lappend cases [list 1 {} [list $p $TC 1 $s] rise [list [dict get $spec enable] 1]]
                    lappend cases [list 1 [list $p 2.5 1 $sfast] [list $p $TC 0 $s] fall [list [dict get $spec enable] 1]]
                }
                default { continue }
            }
            # the measured edge comes once the state the earlier edges set has settled (issue 48: the
            # clock gate's CLK fall at TC came 1.4 ns after the CLK rise that sets GCLK high had ended,
            # and at slow GCLK was still rising: its fall started from 76 % of VDD and its 20-80 %
            # measurement took in the rising edge): at TC, or later, after the last earlier edge plus
            # 1.5 x the slowest settling of any arc of the cell at this load (Liberty delay + 3 x
            # transition at the fastest slew), plus half the measured ramp. One time per point: its
            # cases share their edge times (one circuit).
            set sset 0.0
            foreach a2 $arcs { set sset [expr {max($sset, [settle $a2 $sfast $c])}] }
            set tm $TC
            foreach cs $cases {
                lassign $cs d0 pre ev idir vec
                set pp [seqbase $spec $d0]
                if {$pre ne ""} { addev pp {*}$pre }
                set tpre 0.0
                dict for {q iv} $pp { foreach e [lindex $iv 1] { set tpre [expr {max($tpre, [lindex $e 0] + [ramp [lindex $e 2]]/2)}] } }
                set tm [expr {max($tm, $tpre + 1.5*$sset + [ramp $s]/2 + 0.03)}]
            }
            set tm [expr {ceil($tm*100)/100.0}]
            set vi 0
            foreach cs $cases {
                lassign $cs d0 pre ev idir vec
                set pp [seqbase $spec $d0]
                if {$pre ne ""} { addev pp {*}$pre }
                set ev [lreplace $ev 1 1 $tm]
                addev pp {*}$ev
                lappend copies [dict create name s${ai}${pt}v$vi kind arc settle [settle $a $s $c] pins $pp out $o c $c trig [lindex $ev 0] idir $idir s $s tm $tm \
                    where [dict create out $o pin $p when [dict get $a when] pt $pt slew $s load $c vec $vec type $tt]]
                incr vi
            }
        }
    }
    # ---- constraints: every constraint timing group of the input pins, two slew pairs
    set cons {}
    foreach pg [pins $cg] {
        if {[attr $pg direction] ne "input"} continue
        foreach t [libread::kids $pg timing] {
            set tt [attr $t timing_type]
            if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $tt -> kind redge]} continue
            foreach tg [dict get $t groups] {
                set tab [dict get $tg type]
                if {$tab ni {rise_constraint fall_constraint}} continue
                set T [table $lib $tg]
                lassign $T i1 i2
                foreach pair [list [list [lindex $i1 0] [lindex $i2 0]] [list [lindex $i1 end] [lindex $i2 end]]] {
                    lassign $pair sc sr
                    lappend cons [dict create pin [name $pg] rel [attr $t related_pin] kind $kind redge $redge tab $tab sc $sc sr $sr L [bilin $T $sc $sr]]
                }
            }
        }
    }
    set ci 0
    foreach cn $cons {
        set L [dict get $cn L]
        set tl [expr {max(0.025, 0.1*abs($L))}]
        set xs [lmap f $offs { format %.5f [expr {$L + $f*$tl}] }]
        # the reference (x = xref) only for the delay criterion
        if {[lindex [conscase $spec $cn $xref] 1] eq "delay"} { lappend xs $xref }
        set xi 0
        foreach x $xs {
            lassign [conscase $spec $cn $x] pp crit trig target
            lappend copies [dict create name k${ci}x$xi kind cons pins $pp out $Q c $cother trig $trig crit $crit target $target s [dict get $cn sr] \
                where [dict create pin [dict get $cn pin] related [dict get $cn rel] type [dict get $cn kind]_[dict get $cn redge] table [dict get $cn tab] \
                    slew_constrained [dict get $cn sc] slew_related [dict get $cn sr]] x $x ref [expr {$x == $xref}] group $ci]
            incr xi
        }
        incr ci
    }
    # ---- min pulse widths (attributes min_pulse_width_high/_low of input pins)
    set dmt [attr $lib default_max_transition]
    set slowc 0.7
    foreach c $cons { set slowc [dict get $c sr] }
    foreach pg [pins $cg] {
        if {[attr $pg direction] ne "input"} continue
        foreach pol {high low} {
            set L [attr $pg min_pulse_width_$pol]
            if {$L eq ""} continue
            foreach {kind s} [list min_pulse_width 0.02 min_pulse_width_slow $slowc] {
                set tl [expr {max(0.025, 0.1*abs($L))}]
                set xi 0
                set ws [lmap f $offs { expr {max(0.005, $L + $f*$tl)} }]
                # the reference (a 2 ns pulse) for the delay criterion
                if {[lindex [mpwcase $spec [name $pg] $pol 2.0 $s] 2] eq "delay"} { lappend ws 2.0 }
                foreach w $ws {
                    lassign [mpwcase $spec [name $pg] $pol $w $s] pp target crit trig
                    if {$pp eq ""} continue
                    if {$crit eq "delay"} {
                        lappend copies [dict create name w${ci}x$xi kind cons post mpwd pins $pp out $Q c $cother trig $trig crit delay target $target s $s \
                            where [dict create pin [name $pg] pol $pol type $kind slew $s] x $w ref [expr {$w == 2.0}] group $ci]
                    } else {
                        lappend copies [dict create name w${ci}x$xi kind mpw pins $pp out $Q c $cother crit end target $target \
                            where [dict create pin [name $pg] pol $pol type $kind slew $s] x $w group $ci]
                    }
                    incr xi
                }
                incr ci
            }
        }
    }
    # ---- the deck
    set Tend [expr {$TC + max(3.0, 1.5*$tmax, $xref + 0.5)}]
    set d "* indep bench $cell $corner\n"
    lassign [corner $corner] sect vdd temp
    append d "[modlibs $cell $sect].temp $temp\n.include [file normalize [pex $cell]]\n"
    set m ""; set posts {}; set prints {}
    # DC copies: the Liberty's leakage states (pins not named: inactive level)
    set quiet [dict create]
    foreach p $ins { dict set quiet $p 0 }
    foreach k {clear preset} { if {[dict exists $spec $k]} { dict set quiet [dict get $spec $k] 1 } }
    set di 0
    foreach g [libread::kids $cg leakage_power] {
        set v $quiet
        foreach term [split [string map {( "" ) ""} [attr $g when]] &] {
            set term [string trim $term]
            if {[string index $term 0] eq "!"} { dict set v [string range $term 1 end] 0 } elseif {$term ne ""} { dict set v $term 1 }
        }
        set k d$di
        set map [dict create VDD vdd_$k VSS 0]
        append d "VDD$k vdd_$k 0 $V\n"
        dict for {p b} $v { dict set map $p [expr {$b ? "nhi" : 0}] }
        foreach o $outs { dict set map $o o${o}_$k; append d "C${o}_$k o${o}_$k 0 ${cother}p\n" }
        append d [inst $k $cell $map]
        lappend prints "i(vdd$k)"
        foreach o $outs { lappend prints "v(o${o}_$k)" }
        lappend posts [list dc [dict create vec $v] [dict create k $k outs $outs ls 0]]
        incr di
    }
    append d "VHI nhi 0 $V\n"
    set h [expr {$V/2.0}]
    # constraint and pulse-width cases: their edges sweep around the related edge, so each
    # set of copies that share edge times runs as a circuit of its own (same ngspice process):
    # in one circuit every copy would be stepped at every other copy's edges
    set subs {}
    set groups {}
    foreach c $copies {
        # an arc's cases at one point share their edge times: one circuit
        if {[dict get $c kind] eq "arc"} { set key [regsub {v[0-9]+$} [dict get $c name] ""] } \
        else { set key [expr {$ind::subgroup eq "group" ? [dict get $c group] : [dict get $c name]}] }
        dict lappend groups $key $c
    }
    # each circuit ends when its copies have settled: an arc point after its Liberty delay + 3 x
    # transition (x 1.5), a constraint or pulse-width case 3 ns after the related edge (its
    # reference edge 2 ns away included)
    set trans {}
    dict for {g cs} $groups {
        set te [expr {$TC + max(3.0, $xref + 0.5)}]
        foreach c $cs {
            if {[dict get $c kind] eq "arc"} {
                set te [expr {max($te, [dict get $c tm] + [ramp [dict get $c s]]/2 + 1.5*[dict get $c settle])}]
            }
        }
        lassign [seqcopies $cell $cs $outs $V $te] sd sm sp
        lappend subs "* indep bench $cell $corner: $g\n[modlibs $cell $sect].temp $temp\n.include [file normalize [pex $cell]]\n${sd}${sm}.end\n"
        lappend trans "tran ${tstep}n [format %.4fn $te]"
        lappend posts {*}$sp
    }
    # input capacitance (driver equivalence), the other pins at their quiet level; the edge
    # pair comes at TC (rise) and TC + 2 ns (fall)
    set ccopies {}; set vin {}; set hi {}
    set ck 0
    foreach p $ins {
        dict set vin $p $V; dict set hi $p nhi
        set sv [dict remove $quiet $p]
        lappend ccopies [dict create name c$ck pin $p vec $sv cload $cother cout ""]
        incr ck
    }
    set supmap [list apply {{V k} { list [dict create VSS 0 VDD vdd_$k] "VDD$k vdd_$k 0 $V\n" }} $V]
    lassign [capdeck $cell $ccopies $vin $hi $outs $supmap 1.0 3.0 $ind::rdrv] cd cm cp
    lappend posts {*}$cp

    # input-pin energy (internal_power groups of input pins): the pin toggles, no output moves
    lassign [seqpinpow $cell $corner $lib $cg $spec $V $sect $temp $outs] psubs ptrans pposts
    lappend subs {*}$psubs; lappend trans {*}$ptrans; lappend posts {*}$pposts
    set subs [linsert $subs 0 "* indep bench $cell $corner: input capacitance\n[modlibs $cell $sect].temp $temp\n.include [file normalize [pex $cell]]\nVHI nhi 0 $V\n$cd$cm.end\n"]
    set trans [linsert $trans 0 "tran 0.02n 5n"]
    set ctl ".control\nset num_threads=1\noption abstol=$ind::abstol_dc itl1=1000\nop\n"
    foreach ch [chunk $prints 8] { append ctl "print [join $ch { }]\n" }
    set i 0
    foreach sd $subs tr $trans { append ctl "source sub$i.cir\noption abstol=1e-12 reltol=$ind::reltol\n$tr\n"; incr i }
    append ctl "quit\n.endc\n"
    append d $m $ctl ".end\n"
    return [list [list $d $subs] $posts]
}
# input-pin energy of a sequential cell, for each input pin with an internal_power group: the
# state is set (seqbase with d0 = 0 and 1, data held at d0), then the pin rises at TC and falls
# at TC + F; VDD energy of each edge. The pin toggles no output: ff clock or data with the data
# equal to Q (data with the clock low), latch gate with D = Q or data with the gate closed, icg
# clock with the enable low or enable with the clock low. The states must satisfy the group's
# `when` (evaluated on the pins and IQ; a `when` naming anything else keeps every state).
proc ind::seqpinpow {cell corner lib cg spec V sect temp outs} {
    variable TC; variable cother; variable tstep
    set type [dict get $spec type]
    set subs {}; set trans {}; set posts {}
    # the pin groups measured (as the loop below): their points together cover the slew axis
    set npk 0
    foreach pg [pins $cg] {
        if {[attr $pg direction] ne "input"} continue
        set P [name $pg]
        if {[dict exists $spec clear] && [dict get $spec clear] eq $P || [dict exists $spec preset] && [dict get $spec preset] eq $P} continue
        foreach ip [libread::kids $pg internal_power] { if {[llength [libread::kids $ip rise_power]] || [llength [libread::kids $ip fall_power]]} { incr npk } }
    }
    set pk 0
    foreach pg [pins $cg] {
        if {[attr $pg direction] ne "input"} continue
        set P [name $pg]
        # clear/preset pins: not measured here (reported by the check if the Liberty has a group)
        if {[dict exists $spec clear] && [dict get $spec clear] eq $P || [dict exists $spec preset] && [dict get $spec preset] eq $P} continue
        foreach ip [libread::kids $pg internal_power] {
            set w [attr $ip when]
            set rt [lindex [libread::kids $ip rise_power] 0]
            if {$rt eq ""} { set rt [lindex [libread::kids $ip fall_power] 0] }
            if {$rt eq ""} continue
            set i1 [lindex [table $lib $rt] 0]
            foreach {pt s} [points1 $i1 $pk $npk] {
                set r [ramp $s]
                set F [expr {max(1.5, $r + 1.0)}]
                set T3 [expr {$TC + 2*$F}]
                set d ""; set m ""
                set vi 0
                foreach d0 {0 1} {
                    set pp [seqbase $spec $d0]
                    # the other pins' levels during the toggle
                    set lv [dict create IQ $d0 IQN [expr {!$d0}]]
                    dict for {q iv} $pp { dict set lv $q [lindex $iv 0] }
                    foreach ev {clock enable} { if {[dict exists $spec $ev] && [dict get $spec $ev] ne $P} { dict set lv [dict get $spec $ev] [expr {$type eq "latch" ? 0 : 0}] } }
                    if {$type eq "latch" && $P eq [dict get $spec enable]} { dict set lv [dict get $spec data] $d0 }
                    if {$type eq "icg"} { dict set lv [dict get $spec enable] [expr {$P eq [dict get $spec enable] ? 0 : 0}] ; set pp [seqbase $spec 0] }
                    if {$w ne "" && ![catch {feval $w $lv} ok] && !$ok} continue
                    if {$type eq "icg" && $d0} continue
                    # the pin starts low (a data pin held at d0 = 1 goes low at 2.5 ns, the clock low)
                    lassign [dict get $pp $P] pinit pevs
                    set plast $pinit
                    foreach ev [lsort -real -index 0 $pevs] { set plast [lindex $ev 1] }
                    if {$plast} { addev pp $P 2.5 0 0.06 }
                    addev pp $P $TC 1 $s
                    addev pp $P [expr {$TC + $F}] 0 $s
                    set k q${pk}${pt}v$vi
                    append d "VDD$k vdd_$k 0 $V\n"
                    set map [dict create VDD vdd_$k VSS 0]
                    dict for {q iv} $pp { lassign $iv init evs; dict set map $q ${q}_$k; append d "V${q}_$k ${q}_$k 0 [pwl $V $init $evs]\n" }
                    foreach o $outs { dict set map $o o${o}_$k; append d "C${o}_$k o${o}_$k 0 ${cother}p\n" }
                    append d [inst $k $cell $map]
                    append m ".meas tran e1_$k integ i(VDD$k) from=[format %.5fn [expr {$TC - $r/2 - 0.001}]] to=[format %.5fn [expr {$TC + $F - $r/2 - 0.002}]]\n"
                    append m ".meas tran e2_$k integ i(VDD$k) from=[format %.5fn [expr {$TC + $F - $r/2 - 0.001}]] to=[format %.5fn [expr {$T3 - 0.01}]]\n"
                    foreach o $outs {
                        append m ".meas tran mx${o}_$k max v(o${o}_$k) from=[format %.5fn [expr {$TC - $r/2}]] to=[format %.5fn [expr {$T3 - 0.01}]]\n"
                        append m ".meas tran mn${o}_$k min v(o${o}_$k) from=[format %.5fn [expr {$TC - $r/2}]] to=[format %.5fn [expr {$T3 - 0.01}]]\n"
                    }
                    lappend posts [list seqpinpow [dict create pin $P when $w pt $pt slew $s vec [dict create state $d0]] [dict create k $k V $V outs $outs]]
                    incr vi
                }
                if {$d ne ""} {
                    lappend subs "* indep bench $cell $corner: pin energy $P\n[modlibs $cell $sect].temp $temp\n.include [file normalize [pex $cell]]\n$d$m.end\n"
                    lappend trans "tran ${tstep}n [format %.4fn $T3]"
                }
            }
            incr pk
        }
    }
    return [list $subs $trans $posts]
}
# the netlist lines, .meas lines and posts of sequential copies
proc ind::seqcopies {cell copies outs V Tend} {
    variable TC; variable cother
    set d ""; set m ""; set posts {}
    set h [expr {$V/2.0}]
    foreach c $copies {
        set k [dict get $c name]
        set map [dict create VDD vdd_$k VSS 0]
        append d "VDD$k vdd_$k 0 $V\n"
        dict for {p iv} [dict get $c pins] {
            lassign $iv init evs
            dict set map $p ${p}_$k
            append d "V${p}_$k ${p}_$k 0 [pwl $V $init $evs]\n"
        }
        foreach o $outs {
            dict set map $o o${o}_$k
            append d "C${o}_$k o${o}_$k 0 [expr {$o eq [dict get $c out] ? [dict get $c c] : $cother}]p\n"
        }
        append d [inst $k $cell $map]
        set o "v(o[dict get $c out]_$k)"
        switch [dict get $c kind] {
            arc {
                set tp [dict get $c trig]
                set r [ramp [dict get $c s]]
                set tm [dict get $c tm]
                set td [format %.5fn [expr {$tm - $r/2 - 0.001}]]
                set dir [dict get $c idir]
                append m ".meas tran d1_$k trig v(${tp}_$k) val=$h $dir=1 td=$td targ $o val=$h cross=1 td=$td\n"
                append m ".meas tran t1_$k trig $o val=[expr {0.2*$V}] cross=1 td=$td targ $o val=[expr {0.8*$V}] cross=1 td=$td\n"
                append m ".meas tran e1_$k integ i(VDD$k) from=$td to=[format %.5fn [expr {$Tend - 0.01}]]\n"
                append m ".meas tran v0_$k find $o at=[format %.5fn [expr {$tm - $r/2 - 0.003}]]\n"
                append m ".meas tran v1_$k find $o at=[format %.5fn [expr {$Tend - 0.01}]]\n"
                lappend posts [list seqarc [dict get $c where] [dict create k $k vout $V c [dict get $c c] ls 0 vsup $V vsupl 0 edges 1 idir1 $dir]]
            }
            cons {
                set tp [dict get $c trig]
                set td [format %.5fn [expr {$TC - 3.0 - 0.5}]]
                # the trigger: the related edge (or D for a latch setup): its last edge
                lassign $tp tpin tdir tt ts
                set tdd [format %.5fn [expr {$tt - [ramp $ts]/2 - 0.01}]]
                append m ".meas tran d_$k trig v(${tpin}_$k) val=$h $tdir=1 td=$tdd targ $o val=$h cross=1 td=$tdd\n"
                append m ".meas tran hi_$k max $o from=[format %.5fn [expr {$TC - 0.5*[ramp [dict get $c s]]}]] to=[format %.5fn [expr {$Tend - 0.01}]]\n"
                append m ".meas tran lo_$k min $o from=[format %.5fn [expr {$TC - 0.5*[ramp [dict get $c s]]}]] to=[format %.5fn [expr {$Tend - 0.01}]]\n"
                append m ".meas tran end_$k find $o at=[format %.5fn [expr {$Tend - 0.01}]]\n"
                lappend posts [list [expr {[dict exists $c post] ? [dict get $c post] : "cons"}] [dict get $c where] [dict create k $k x [dict get $c x] ref [dict get $c ref] group [dict get $c group] crit [dict get $c crit] target [dict get $c target] V $V]]
            }
            mpw {
                append m ".meas tran end_$k find $o at=[format %.5fn [expr {$Tend - 0.01}]]\n"
                lappend posts [list mpwc [dict get $c where] [dict create k $k x [dict get $c x] group [dict get $c group] target [dict get $c target] V $V]]
            }
        }
    }
    return [list $d $m $posts]
}
# one constraint case at offset x: returns {pins crit trig target}
#   crit delay|rail ; trig {pin dir t50} the edge the delay is measured from ; target 0/1 the
#   value Q must take (delay) or keep (rail)
proc ind::conscase {spec cn x} {
    variable TC; variable sfast
    set type [dict get $spec type]
    set P [dict get $cn pin]; set R [dict get $cn rel]
    set sc [dict get $cn sc]; set sr [dict get $cn sr]
    set kind [dict get $cn kind]
    set up [expr {[dict get $cn tab] eq "rise_constraint"}]
    set rdir [expr {[dict get $cn redge] eq "rising" ? 1 : 0}]
    switch $type {
        ff {
            set D [dict get $spec data]; set C [dict get $spec clock]
            set clr [dict get $spec clear]; set pre [expr {[dict exists $spec preset] ? [dict get $spec preset] : ""}]
            if {$P eq $D} {
                if {$kind eq "setup"} {
                    set pp [seqbase $spec [expr {!$up}]]
                    addev pp $D [expr {$TC - $x}] $up $sc
                    addev pp $C $TC 1 $sr
                    return [list $pp delay [list $C rise $TC $sr] $up]
                }
                # hold: D holds !up at the edge, then moves to up at TC + x; Q must capture !up
                set pp [seqbase $spec $up]
                addev pp $D 2.5 [expr {!$up}] $sfast
                addev pp $D [expr {$TC + $x}] $up $sc
                addev pp $C $TC 1 $sr
                return [list $pp delay [list $C rise $TC $sr] [expr {!$up}]]
            }
            # asynchronous pin released (rises) around the clock edge
            set isclr [expr {$P eq $clr}]
            set pp [seqbase $spec [expr {$isclr ? 0 : 1}]]
            addev pp $P 2.5 0 $sfast
            addev pp $D 2.5 [expr {$isclr ? 1 : 0}] $sfast
            addev pp $C $TC 1 $sr
            if {$kind eq "recovery"} {
                addev pp $P [expr {$TC - $x}] 1 $sc
                return [list $pp delay [list $C rise $TC $sr] [expr {$isclr ? 1 : 0}]]
            }
            addev pp $P [expr {$TC + $x}] 1 $sc
            return [list $pp rail [list $C rise $TC $sr] [expr {$isclr ? 0 : 1}]]
        }
        latch {
            set D [dict get $spec data]; set G [dict get $spec enable]
            set pp [seqbase $spec [expr {!$up}]]
            addev pp $G 2.5 1 $sfast
            addev pp $G $TC 0 $sr
            if {$kind eq "setup"} {
                addev pp $D [expr {$TC - $x}] $up $sc
                return [list $pp delay [list $D [expr {$up ? "rise" : "fall"}] [expr {$TC - $x}] $sc] $up]
            }
            addev pp $D [expr {$TC + $x}] $up $sc
            return [list $pp rail [list $G fall $TC $sr] [expr {!$up}]]
        }
        icg {
            set G [dict get $spec enable]; set C [dict get $spec clock]
            set pp [seqbase $spec [expr {!$up}]]
            addev pp $C $TC 1 $sr
            if {$kind eq "setup"} {
                addev pp $G [expr {$TC - $x}] $up $sc
                return [list $pp [expr {$up ? "delay" : "rail"}] [list $C rise $TC $sr] $up]
            }
            addev pp $G [expr {$TC + $x}] $up $sc
            return [list $pp [expr {$up ? "rail" : "delay"}] [list $C rise $TC $sr] [expr {!$up}]]
        }
    }
}
# one pulse-width case: returns {pins target} (pins "" when the cell has no such case)
proc ind::mpwcase {spec P pol w s} {
    variable TC; variable sfast
    set type [dict get $spec type]
    switch $type {
        ff {
            set D [dict get $spec data]; set C [dict get $spec clock]
            if {$P eq $C && $pol eq "high"} {
                set pp [seqbase $spec 0]
                addev pp $D 2.5 1 $sfast
                addev pp $C $TC 1 $s; addev pp $C [expr {$TC + $w}] 0 $s
                return [list $pp 1 delay [list $C rise $TC $s]]
            }
            if {$P eq $C && $pol eq "low"} {
                set pp [seqbase $spec 0]
                addev pp $C 2.5 1 $sfast
                addev pp $D 3.0 1 $sfast
                addev pp $C [expr {$TC - $w}] 0 $s; addev pp $C $TC 1 $s
                return [list $pp 1 delay [list $C rise $TC $s]]
            }
            set isclr [expr {$P eq [dict get $spec clear]}]
            set pp [seqbase $spec $isclr]
            addev pp $P $TC 0 $s; addev pp $P [expr {$TC + $w}] 1 $s
            return [list $pp [expr {$isclr ? 0 : 1}] end {}]
        }
        latch {
            set D [dict get $spec data]; set G [dict get $spec enable]
            if {$pol ne "high"} { return {"" "" "" ""} }
            set pp [seqbase $spec 0]
            addev pp $D 2.5 1 $sfast
            addev pp $G $TC 1 $s; addev pp $G [expr {$TC + $w}] 0 $s
            return [list $pp 1 delay [list $G rise $TC $s]]
        }
        default { return {"" "" "" ""} }
    }
}
# results of the sequential copies -> meas lines (called from ind::collect)
proc ind::seqcollect {posts res} {
    set lines {}
    set groups {}
    foreach p $posts {
        lassign $p kind where spec
        switch $kind {
            seqpinpow {
                set k [dict get $spec k]; set V [dict get $spec V]
                set moved 0
                foreach o [dict get $spec outs] {
                    set mx [get $res mx${o}_$k]; set mn [get $res mn${o}_$k]
                    if {$mx eq "" || $mn eq "" || $mx - $mn > 0.1*$V} { set moved 1 }
                }
                set val [dict create k $k V $V e1 [get $res e1_$k] e2 [get $res e2_$k]]
                if {$moved} { dict set val e1 ""; dict set val e2 ""; dict set val note "an output moved" }
                lappend lines [list pinpow $where $val]
            }
            seqarc {
                set k [dict get $spec k]
                set val $spec
                foreach q {d1 t1 e1 v1 v0} { dict set val $q [get $res ${q}_$k] }
                lappend lines [list arc $where $val]
            }
            cons - mpwc - mpwd {
                set k [dict get $spec k]
                set V [dict get $spec V]; set tg [dict get $spec target]
                set e [get $res end_$k]
                if {$kind eq "mpwc"} {
                    set mg [expr {$e eq "" ? 1.0 : abs($e - $tg*$V)/$V - 0.1}]
                } elseif {[dict get $spec crit] eq "rail"} {
                    set hi [get $res hi_$k]; set lo [get $res lo_$k]
                    set mg [expr {$hi eq "" ? 1.0 : ($tg ? ($V - $lo) : $hi)/$V - 0.1}]
                } else {
                    set dl [get $res d_$k]
                    set ok [expr {$e ne "" && abs($e - $tg*$V) < 0.1*$V && $dl ne ""}]
                    set mg [expr {$ok ? $dl : "inf"}]
                }
                dict lappend groups [list $kind [dict get $spec group]] [list $where [dict get $spec x] $mg [expr {[dict exists $spec ref] ? [dict get $spec ref] : 0}] [expr {[dict exists $spec crit] ? [dict get $spec crit] : "end"}]]
            }
        }
    }
    dict for {key cs} $groups {
        lassign $key kind gi
        set where [lindex $cs 0 0]
        set crit [lindex $cs 0 4]
        # delay criterion: margin = delay/ref - 1.1
        set pts {}
        if {$crit eq "delay"} {
            set ref ""
            foreach c $cs { if {[lindex $c 3]} { set ref [lindex $c 2] } }
            if {$ref eq "" || $ref eq "inf"} { lappend lines [list [expr {$kind eq "cons" ? "cons" : "mpw"}] $where [dict create value "" note "reference case failed"]]; continue }
            foreach c $cs { if {![lindex $c 3]} { lappend pts [list [lindex $c 1] [expr {[lindex $c 2] eq "inf" ? "inf" : [lindex $c 2]/$ref - 1.1}]] } }
        } else {
            foreach c $cs { lappend pts [list [lindex $c 1] [lindex $c 2]] }
        }
        set pts [lsort -real -index 0 $pts]
        lappend lines [list [expr {$kind eq "cons" ? "cons" : "mpw"}] $where [boundary $pts]]
    }
    return $lines
}
# smallest passing offset from {x margin} pairs sorted by x (margin <= 0 passes)
proc ind::boundary {pts} {
    set last -1
    set i 0
    foreach p $pts { if {[lindex $p 1] eq "inf" || [lindex $p 1] > 0} { set last $i }; incr i }
    set n [llength $pts]
    set xs [lmap p $pts { format %.5g [lindex $p 0] }]
    set ms [lmap p $pts { lindex $p 1 }]
    if {$last == $n-1} { return [dict create value "" bound ">[lindex $xs end]" offsets $xs margins $ms] }
    if {$last < 0} { return [dict create value "" bound "<[lindex $xs 0]" offsets $xs margins $ms] }
    lassign [lindex $pts $last] x0 m0; lassign [lindex $pts $last+1] x1 m1
    if {$m0 eq "inf" || ![string is double -strict $m0] || ![string is double -strict $m1] || $m0 == $m1} {
        set v [expr {($x0 + $x1)/2.0}]
    } elseif {[catch {expr {$x0 + ($x1 - $x0)*$m0/($m0 - $m1)}} v]} { set v [expr {($x0 + $x1)/2.0}] }
    return [dict create value [format %.5g $v] offsets $xs margins $ms]
}
# ---- check of the sequential entries: constraints, pulse widths, function from the arcs
proc ind::check_seq {lib cg cell corner meas V} {
    foreach m $meas {
        lassign $m kind w r
        if {$kind eq "cons"} {
            set pg [pin $cg [dict get $w pin]]; set l ""
            foreach t [libread::kids $pg timing] {
                if {[attr $t related_pin] eq [dict get $w related] && [attr $t timing_type] eq [dict get $w type]} {
                    set g [lindex [libread::kids $t [dict get $w table]] 0]
                    if {$g ne ""} { set l [bilin [table $lib $g] [dict get $w slew_constrained] [dict get $w slew_related]] }
                }
            }
            set where "[dict get $w pin] [dict get $w type] [dict get $w table] (slews [dict get $w slew_constrained]/[dict get $w slew_related])"
            set ty [lindex [split [dict get $w type] _] 0]
            if {$l eq ""} { report $ty $cell $corner $where missing [dict get $r value] {0 - 0}; continue }
            if {[dict get $r value] eq ""} {
                report $ty $cell $corner $where $l [expr {[dict exists $r bound] ? [dict get $r bound] : [dict get $r note]}] {0 - 0}; continue
            }
            report $ty $cell $corner $where $l [dict get $r value] [cmp_constraint $l [dict get $r value]]
        }
        if {$kind eq "mpw"} {
            set pg [pin $cg [dict get $w pin]]
            set l [attr $pg min_pulse_width_[dict get $w pol]]
            set where "[dict get $w pin] [dict get $w pol] (slew [dict get $w slew])"
            set ty [dict get $w type]
            if {[dict get $r value] eq ""} {
                report $ty $cell $corner $where $l [expr {[dict exists $r bound] ? [dict get $r bound] : [dict get $r note]}] {0 - 0}; continue
            }
            report $ty $cell $corner $where $l [dict get $r value] [cmp_constraint $l [dict get $r value]]
        }
    }
    # function: after every captured edge the output holds what the Liberty's ff/latch says
    set spec [seqparse [seqspec $cell]]
    set bad {}; set n 0
    foreach m $meas {
        lassign $m kind w r
        if {$kind ne "arc" || [dict get $w vec] eq ""} continue
        set o [dict get $w out]
        set f [attr [pin $cg $o] function]
        set vec [dict get $w vec]
        # state variables after the edge from the Liberty's ff/latch group
        set st {}
        foreach g [concat [libread::kids $cg ff] [libread::kids $cg latch]] {
            lassign [dict get $g args] iq iqn
            set nx [attr $g next_state [attr $g data_in]]
            set x [feval $nx $vec]
            dict set st $iq $x; dict set st $iqn [expr {!$x}]
        }
        if {[dict get $spec type] eq "icg"} { dict set st [dict get $spec clock] [expr {[dict get $r idir1] eq "rise"}] }
        if {[catch {feval $f $st} l]} { set l "?" }
        set b [level [dict get $r v1] $V]
        incr n
        if {$l ne $b} { lappend bad "$o after [dict get $w pin] with [join $vec =]: lib $l bench $b" }
    }
    if {$n} { report function $cell $corner "outputs after $n captured edges" [join [lmap g [concat [libread::kids $cg ff] [libread::kids $cg latch]] { dict get $g type }] ,] \
        [expr {[llength $bad] ? [lindex $bad 0] : "all agree"}] [list [expr {![llength $bad]}] [llength $bad] 0] }
}
