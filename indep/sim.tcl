# indep/sim.tcl: `sim CELL CORNER OUTDIR` of the independent bench (issue 23).
# Chooses the sample points from the Liberty, writes one deck holding every measurement as an
# independent copy of the cell (indep/deck.tcl), runs ngspice once and writes
# OUTDIR/CELL.CORNER.meas: one Tcl list per line {kind where value}, where `where` is a dict
# (pin, output, slews, loads, vectors ...) and value a number or a dict of numbers.
namespace eval ind {
    # time of the first edge (ns, its 50 % point is placed after the slowest ramp)
    variable t0 0.1
    # load on an output that is not the one measured (pF)
    variable cother 0.001
    # input capacitance by driver equivalence: source resistance (ohm) and the plain
    # capacitors (pF) the pin is matched against, driven by the same ideal edge (10 ps ramp)
    variable rdrv 10000.0
    variable rdrv_slew 0.006
    variable crefs {0.0005 0.001 0.002 0.004 0.008 0.016 0.032 0.064 0.128 0.256 0.512}
}
source [file dirname [info script]]/seqsim.tcl

# every input vector of the pins INS (list of dicts)
proc ind::vectors {ins} {
    set out {}
    set n [llength $ins]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set v {}
        set i 0
        foreach p $ins { dict set v $p [expr {($k >> ($n-1-$i)) & 1}]; incr i }
        lappend out $v
    }
    return $out
}
proc ind::vecstr {tt v} { join [lmap p [dict get $tt ins] { dict get $v $p }] " " }
# vectors of the other inputs under which toggling P toggles OUT (and satisfy WHEN)
proc ind::sensitising {tt p out when} {
    set others [lsearch -all -inline -not -exact [dict get $tt ins] $p]
    set o {}
    foreach sv [vectors $others] {
        if {$when ne "" && ![feval $when [dict merge $sv [dict create $p 0]]]} continue
        set v0 [ttout $tt [vecstr $tt [dict merge $sv [dict create $p 0]]] $out]
        set v1 [ttout $tt [vecstr $tt [dict merge $sv [dict create $p 1]]] $out]
        if {$v0 ne $v1} { lappend o $sv }
    }
    return $o
}
# vectors of the other inputs under which toggling P toggles no output (and satisfy WHEN)
proc ind::quiet {tt p when} {
    set others [lsearch -all -inline -not -exact [dict get $tt ins] $p]
    set o {}
    foreach sv [vectors $others] {
        if {$when ne "" && ![feval $when [dict merge $sv [dict create $p 0]]]} continue
        set same 1
        foreach out [dict get $tt outs] {
            if {[ttout $tt [vecstr $tt [dict merge $sv [dict create $p 0]]] $out] ne [ttout $tt [vecstr $tt [dict merge $sv [dict create $p 1]]] $out]} { set same 0 }
        }
        if {$same} { lappend o $sv }
    }
    return $o
}
# the timing groups of a cell: list of dicts {ai out pin type when sense tabs {name tab}}
proc ind::arcs {lib cg} {
    set out {}; set ai 0
    foreach pg [pins $cg] {
        if {[attr $pg direction] ne "output"} continue
        foreach t [libread::kids $pg timing] {
            set tabs {}
            foreach k [dict get $t groups] { dict set tabs [dict get $k type] [table $lib $k] }
            lappend out [dict create ai $ai out [name $pg] pin [attr $t related_pin] type [attr $t timing_type combinational] \
                when [attr $t when] sense [attr $t timing_sense] tabs $tabs]
            incr ai
        }
    }
    return $out
}
# Liberty estimate of how long an edge at (s, c) needs to settle: delay + 3 x transition (ns)
proc ind::settle {a s c} {
    set w 0.0
    foreach {d t} {cell_rise rise_transition cell_fall fall_transition} {
        set x 0.0
        if {[dict exists $a tabs $d]} { set x [expr {$x + [bilin [dict get $a tabs $d] $s $c]}] }
        if {[dict exists $a tabs $t]} { set x [expr {$x + 3*[bilin [dict get $a tabs $t] $s $c]}] }
        set w [expr {max($w, $x)}]
    }
    return $w
}

# ---- the deck of a combinational (or single-input level-shifter) cell
# returns {deck posts} ; posts: list of {kind where spec} used by ind::collect
proc ind::combdeck {cell corner lib cg V supplies} {
    variable t0; variable cother
    set tt [tt $cell]
    set ls [is_ls $cell]
    if {$tt eq "" && $ls} { set tt [dict create ins A outs Y rows {{0 0} {1 1}}] }
    set ins [expr {$tt eq "" ? {} : [dict get $tt ins]}]
    set outs [expr {$tt eq "" ? [lmap p [pins $cg] { expr {[attr $p direction] eq "output" ? [name $p] : [continue]} }] : [dict get $tt outs]}]
    # swing of each input: a level shifter's A swings on the supply of its input side
    set vin {}
    foreach p $ins { dict set vin $p $V }
    if {$ls} { dict set vin A [expr {[string match *lsup* $cell] ? [dict get $supplies VDDL] : [dict get $supplies VDD]}] }
    set vout $V
    if {$ls && [string match *lsdn* $cell]} { set vout [dict get $supplies VDDL] }
    set arcs [arcs $lib $cg]
    set copies {}; set dcs {}; set posts {}
    # -- DC copies: every input vector (leakage per state, logic levels = function)
    set k 0
    if {![llength $ins]} { set dvecs [list {}] } else { set dvecs [vectors $ins] }
    foreach v $dvecs {
        lappend dcs [dict create name d$k vec $v]
        incr k
    }
    # -- arc copies: the arc's points (ind::points: the cell's arcs together cover every row,
    #    column and interval of the table) x every sensitising vector
    set tmax 0.0; set rmax [ramp 0.02]
    set acopies {}
    foreach a $arcs {
        set ai [dict get $a ai]
        set t1 [lindex [dict values [dict get $a tabs]] 0]
        lassign $t1 i1 i2
        set vecs [sensitising $tt [dict get $a pin] [dict get $a out] [dict get $a when]]
        if {![llength $vecs]} { lappend posts [list arcnovec [dict create out [dict get $a out] pin [dict get $a pin] when [dict get $a when]] {}]; continue }
        foreach {pt sc} [points $i1 $i2 $ai [llength $arcs]] {
            lassign $sc s c
            set tmax [expr {max($tmax, [settle $a $s $c])}]
            set rmax [expr {max($rmax, [ramp $s])}]
            set vi 0
            foreach sv $vecs {
                lappend acopies [dict create name a${ai}${pt}v$vi ai $ai pt $pt s $s c $c vec $sv a $a bucket a${ai}$pt settle [settle $a $s $c]]
                incr vi
            }
        }
    }
    # -- input pin energy copies (pins whose Liberty has an internal_power group)
    set pcopies {}
    set npk 0
    foreach pg [pins $cg] { if {[attr $pg direction] eq "input"} { incr npk [llength [libread::kids $pg internal_power]] } }
    set pk 0
    foreach pg [pins $cg] {
        if {[attr $pg direction] ne "input"} continue
        foreach ip [libread::kids $pg internal_power] {
            set w [attr $ip when]
            set rt [lindex [libread::kids $ip rise_power] 0]
            if {$rt eq ""} { set rt [lindex [libread::kids $ip fall_power] 0] }
            set i1 [lindex [table $lib $rt] 0]
            set vecs [quiet $tt [name $pg] $w]
            foreach {pt s} [points1 $i1 $pk $npk] {
                set rmax [expr {max($rmax, [ramp $s])}]
                set vi 0
                foreach sv $vecs { lappend pcopies [dict create name p${pk}${pt}v$vi pin [name $pg] when $w pt $pt s $s vec $sv bucket p${pk}$pt settle 0.5]; incr vi }
            }
            incr pk
        }
    }
    # -- input capacitance copies: every input pin, first sensitising vector of its first arc
    set ccopies {}
    set ck 0
    foreach p $ins {
        set sv ""
        foreach a $arcs {
            if {[dict get $a pin] ne $p} continue
            set vs [sensitising $tt $p [dict get $a out] [dict get $a when]]
            if {[llength $vs]} { set sv [lindex $vs 0]; set cload [lindex [dict values [dict get $a tabs]] 0 1 2]; set cout [dict get $a out]; break }
        }
        if {$sv eq ""} {
            set sv {}; foreach q $ins { if {$q ne $p} { dict set sv $q 0 } }
            set cload $cother; set cout ""
        }
        lappend ccopies [dict create name c$ck pin $p vec $sv cload $cload cout $cout]
        incr ck
    }
    # (the antenna cell's pin A, a diode: not measured here; ngspice stalls on the diode's edge)
    # time line: edge 1 (inputs rise) at T1, edge 2 (inputs fall) at T2, end at T3 (50 % points)
    set W [expr {max(2.0, 1.3*($tmax + $rmax/2))}]
    set T1 [expr {$t0 + $rmax/2}]
    set T2 [expr {$T1 + $W}]; set T3 [expr {$T2 + $W}]
    set d "* indep bench $cell $corner\n"
    lassign [corner $corner] sect vdd temp
    append d "[modlibs $cell $sect].temp $temp\n.include [file normalize [pex $cell]]\n"
    append d "VHI nhi 0 $V\n"
    if {$ls} { append d "VHIL nhil 0 [dict get $supplies VDDL]\nVHIH nhih 0 [dict get $supplies VDD]\n" }
    set m ""; set prints {}
    set hi [dict create]
    foreach p $ins { dict set hi $p [expr {$ls && $p eq "A" ? ([string match *lsup* $cell] ? "nhil" : "nhih") : "nhi"}] }
    # supply map of one copy named K: VDD (and VDDL) sources of its own
    set supmap [list apply {{cell ls supplies k} {
        set map [dict create VSS 0]
        set src "VDD$k vdd_$k 0 [dict get $supplies VDD]\n"
        dict set map VDD vdd_$k
        if {$ls} { append src "VDL$k vdl_$k 0 [dict get $supplies VDDL]\n"; dict set map VDDL vdl_$k }
        return [list $map $src]
    }} $cell $ls $supplies]
    foreach c $dcs {
        set k [dict get $c name]
        lassign [{*}$supmap $k] map src
        append d $src
        dict for {p b} [dict get $c vec] { dict set map $p [expr {$b ? [dict get $hi $p] : 0}] }
        foreach o $outs { dict set map $o o${o}_$k; append d "C${o}_$k o${o}_$k 0 ${cother}p\n" }
        foreach q [subpins $cell] { if {![dict exists $map $q]} { dict set map $q 0 } }
        append d [inst $k $cell $map]
        lappend prints "i(vdd$k)"
        if {$ls} { lappend prints "i(vdl$k)" }
        foreach o $outs { lappend prints "v(o${o}_$k)" }
        lappend posts [list dc [dict create vec [dict get $c vec]] [dict create k $k outs $outs ls $ls]]
    }
    # the DC circuit ends here (operating point only); the transient copies are a circuit of their own
    set hdr "* indep bench $cell $corner\n[modlibs $cell $sect].temp $temp\n.include [file normalize [pex $cell]]\nVHI nhi 0 $V\n"
    if {$ls} { append hdr "VHIL nhil 0 [dict get $supplies VDDL]\nVHIH nhih 0 [dict get $supplies VDD]\n" }
    set dDC $d; set mDC $m
    # one transient circuit per bucket (an arc's point with all its vectors; a pin's energy point):
    # its copies share their edge times, its window fits its slowest copy (Liberty delay + 3 x transition)
    # (the window takes the cell's slowest arc: the energy of an edge includes every internal node
    # settling, e.g. the unselected taps of dly_prog_hv still switching after Y has settled)
    set bd {}; set bm {}; set bt {}
    set smax 0.5
    foreach c $acopies { set smax [expr {max($smax, [dict get $c settle])}] }
    foreach c [concat $acopies $pcopies] {
        set b [dict get $c bucket]; set r [ramp [dict get $c s]]
        set w [expr {max(1.0, 1.3*($smax + $r/2))}]
        if {![dict exists $bt $b] || $w > [lindex [dict get $bt $b] 1]} { dict set bt $b [list $r $w] }
    }
    dict for {b rw} $bt {
        lassign $rw r w
        set t1 [expr {$t0 + $r/2}]
        dict set bt $b [list $t1 [expr {$t1 + $w}] [expr {$t1 + 2*$w}]]
    }
    # arcs: the related pin rises at T1 and falls at T2
    foreach c $acopies {
        set k [dict get $c name]; set a [dict get $c a]
        lassign [dict get $bt [dict get $c bucket]] T1 T2 T3
        set d ""; set m ""
        lassign [{*}$supmap $k] map src
        append d $src
        set p [dict get $a pin]; set o [dict get $a out]
        set vi [dict get $vin $p]
        dict for {q b} [dict get $c vec] { dict set map $q [expr {$b ? [dict get $hi $q] : 0}] }
        dict set map $p in_$k
        append d "VI$k in_$k 0 [pwl $vi 0 [list [list $T1 1 [dict get $c s]] [list $T2 0 [dict get $c s]]]]\n"
        foreach q $outs { dict set map $q o${q}_$k; append d "C${q}_$k o${q}_$k 0 [expr {$q eq $o ? [dict get $c c] : $cother}]p\n" }
        append d [inst $k $cell $map]
        set r [ramp [dict get $c s]]
        set hin [expr {$vi/2.0}]; set hout [expr {$vout/2.0}]
        foreach e {1 2} ta [list $T1 $T2] tb [list $T2 $T3] dir {rise fall} {
            set td [format %.5fn [expr {$ta - $r/2 - 0.001}]]
            append m ".meas tran d${e}_$k trig v(in_$k) val=$hin $dir=1 td=$td targ v(o${o}_$k) val=$hout cross=1 td=$td\n"
            append m ".meas tran t${e}_$k trig v(o${o}_$k) val=[expr {0.2*$vout}] cross=1 td=$td targ v(o${o}_$k) val=[expr {0.8*$vout}] cross=1 td=$td\n"
            append m ".meas tran e${e}_$k integ i(VDD$k) from=$td to=[format %.5fn [expr {$tb - $r/2 - 0.002}]]\n"
            if {$ls} { append m ".meas tran l${e}_$k integ i(VDL$k) from=$td to=[format %.5fn [expr {$tb - $r/2 - 0.002}]]\n" }
            append m ".meas tran v${e}_$k find v(o${o}_$k) at=[format %.5fn [expr {$tb - $r/2 - 0.003}]]\n"
        }
        append m ".meas tran v0_$k find v(o${o}_$k) at=[format %.5fn [expr {$T1 - $r/2 - 0.003}]]\n"
        lappend posts [list arc [dict create out $o pin $p when [dict get $a when] pt [dict get $c pt] slew [dict get $c s] load [dict get $c c] vec [dict get $c vec]] \
            [dict create k $k vout $vout c [dict get $c c] ls $ls vsup [dict get $supplies VDD] vsupl [expr {$ls ? [dict get $supplies VDDL] : 0}]]]
        dict append bd [dict get $c bucket] $d; dict append bm [dict get $c bucket] $m
    }
    # input pin energy: the pin rises at T1, falls at T2, no output moves
    foreach c $pcopies {
        set k [dict get $c name]
        lassign [dict get $bt [dict get $c bucket]] T1 T2 T3
        set d ""; set m ""
        lassign [{*}$supmap $k] map src
        append d $src
        set p [dict get $c pin]
        dict for {q b} [dict get $c vec] { dict set map $q [expr {$b ? [dict get $hi $q] : 0}] }
        dict set map $p in_$k
        append d "VI$k in_$k 0 [pwl [dict get $vin $p] 0 [list [list $T1 1 [dict get $c s]] [list $T2 0 [dict get $c s]]]]\n"
        foreach q $outs { dict set map $q o${q}_$k; append d "C${q}_$k o${q}_$k 0 ${cother}p\n" }
        append d [inst $k $cell $map]
        set r [ramp [dict get $c s]]
        foreach e {1 2} ta [list $T1 $T2] tb [list $T2 $T3] {
            append m ".meas tran e${e}_$k integ i(VDD$k) from=[format %.5fn [expr {$ta - $r/2 - 0.001}]] to=[format %.5fn [expr {$tb - $r/2 - 0.002}]]\n"
        }
        lappend posts [list pinpow [dict create pin $p when [dict get $c when] pt [dict get $c pt] slew [dict get $c s] vec [dict get $c vec]] [dict create k $k V $V]]
        dict append bd [dict get $c bucket] $d; dict append bm [dict get $c bucket] $m
    }
    # input capacitance: pin driven through rdrv by an ideal edge; references: plain capacitors
    variable rdrv; variable rdrv_slew; variable crefs
    # a level shifter's A is not a plain capacitor: above some 6 kohm lsup's A stalls (issue 23)
    set rdrv [expr {$ls ? 2000.0 : $ind::rdrv}]
    # input capacitance: a circuit of its own, edges at 1 ns and 3 ns, 5 ns long
    set TC1 1.0; set TC2 3.0
    lassign [capdeck $cell $ccopies $vin $hi $outs $supmap $TC1 $TC2 $rdrv] cd cm cp
    lappend posts {*}$cp
    set subs {}
    if {[llength $ccopies]} { lappend subs [list "$hdr$cd$cm.end\n" "tran 0.02n 5n"] }
    dict for {b txt} $bd {
        lappend subs [list "$hdr$txt[dict get $bm $b].end\n" "tran ${ind::tstep_comb}n [format %.4fn [lindex [dict get $bt $b] 2]]"]
    }
    # level shifter: input threshold against each supply, output level = which supply
    if {$ls} {
        lassign [lsdc $cell $supplies] dd mm pp pr
        append dDC $dd; append mDC $mm; lappend posts {*}$pp; lappend prints {*}$pr
    }
    set ctl ".control\nset num_threads=1\noption abstol=$ind::abstol_dc itl1=1000\nop\n"
    foreach ch [chunk $prints 8] { append ctl "print [join $ch { }]\n" }
    if {$ls} { append ctl "option abstol=1e-12\ndc VSWP 0 [dict get $supplies VDD] 0.002\n" }
    set i 0
    foreach sd $subs { append ctl "source sub$i.cir\noption abstol=1e-12 reltol=$ind::reltol trtol=$ind::trtol\n[lindex $sd 1]\n"; incr i }
    append ctl "quit\n.endc\n"
    return [list [list "$dDC$mDC$ctl.end\n" [lmap sd $subs { lindex $sd 0 }]] $posts]
}
# input capacitance copies (driver equivalence) and the plain-capacitor references
proc ind::capdeck {cell ccopies vin hi outs supmap T1 T2 rdrv} {
    variable rdrv_slew; variable crefs; variable cother
    set d ""; set m ""; set posts {}
    if {[llength $ccopies]} {
        set vset [lsort -unique [dict values $vin]]
        foreach vv $vset {
            set vk [lsearch $vset $vv]
            set i 0
            foreach cr $crefs {
                append d "VR${vk}_$i rs${vk}_$i 0 [pwl $vv 0 [list [list $T1 1 $rdrv_slew] [list $T2 0 $rdrv_slew]]]\nRR${vk}_$i rs${vk}_$i rn${vk}_$i $rdrv\nCR${vk}_$i rn${vk}_$i 0 ${cr}p\n"
                foreach e {1 2} ta [list $T1 $T2] dir {rise fall} {
                    append m ".meas tran r${e}_${vk}_$i trig v(rs${vk}_$i) val=[expr {$vv/2.0}] $dir=1 td=[format %.5fn [expr {$ta - 0.05}]] targ v(rn${vk}_$i) val=[expr {$vv/2.0}] $dir=1 td=[format %.5fn [expr {$ta - 0.05}]]\n"
                }
                incr i
            }
        }
        foreach c $ccopies {
            set k [dict get $c name]
            lassign [{*}$supmap $k] map src
            append d $src
            set p [dict get $c pin]; set vv [dict get $vin $p]; set vk [lsearch $vset $vv]
            dict for {q b} [dict get $c vec] { dict set map $q [expr {$b ? [dict get $hi $q] : 0}] }
            dict set map $p pin_$k
            append d "VS$k src_$k 0 [pwl $vv 0 [list [list $T1 1 $rdrv_slew] [list $T2 0 $rdrv_slew]]]\nRS$k src_$k pin_$k $rdrv\n"
            foreach q $outs { dict set map $q o${q}_$k; append d "C${q}_$k o${q}_$k 0 [expr {$q eq [dict get $c cout] ? [dict get $c cload] : $cother}]p\n" }
            append d [inst $k $cell $map]
            foreach e {1 2} ta [list $T1 $T2] dir {rise fall} {
                append m ".meas tran x${e}_$k trig v(src_$k) val=[expr {$vv/2.0}] $dir=1 td=[format %.5fn [expr {$ta - 0.05}]] targ v(pin_$k) val=[expr {$vv/2.0}] $dir=1 td=[format %.5fn [expr {$ta - 0.05}]]\n"
            }
            lappend posts [list cap [dict create pin $p vec [dict get $c vec] rdrv $rdrv load [dict get $c cload]] [dict create k $k vk $vk n [llength $crefs]]]
        }
    }
    return [list $d $m $posts]
}
proc ind::chunk {l n} { set o {}; for {set i 0} {$i < [llength $l]} {incr i $n} { lappend o [lrange $l $i [expr {$i+$n-1}]] }; return $o }
# level shifter DC: A swept from 0 to VDD by VSWP on copies whose supplies are nominal, VDDL
# at 85 % and VDD at 85 %: the input threshold of A moves with the supply it is related to.
proc ind::lsdc {cell supplies} {
    set d "VSWP nswp 0 0\n"; set m ""; set posts {}
    set vdd [dict get $supplies VDD]; set vdl [dict get $supplies VDDL]
    set outv [expr {[string match *lsup* $cell] ? $vdd : $vdl}]
    foreach case {nom vddl vdd} fl [list 1.0 0.85 1.0] fh [list 1.0 1.0 0.85] {
        set k th_$case
        set vl [expr {$vdl*$fl}]; set vh [expr {$vdd*$fh}]
        set ov [expr {[string match *lsup* $cell] ? $vh : $vl}]
        append d "VDD$k vdd_$k 0 $vh\nVDL$k vdl_$k 0 $vl\n"
        set map [dict create VSS 0 VDD vdd_$k VDDL vdl_$k A nswp Y y_$k]
        append d "Cy_$k y_$k 0 0.001p\n" [inst $k $cell $map]
        append m ".meas dc $k find v(nswp) when v(y_$k)=[expr {$ov/2.0}] rise=1\n"
        lappend posts [list lsth [dict create case $case vddl $vl vdd $vh] [dict create k $k]]
    }
    # A held at the high level of each supply (nominal supplies): Y level and supply currents
    set prints {}
    foreach lvl {VDD VDDL} node {nlsh nlsl} {
        set k dr_$lvl
        append d "VDD$k vdd_$k 0 $vdd\nVDL$k vdl_$k 0 $vdl\n"
        set map [dict create VSS 0 VDD vdd_$k VDDL vdl_$k A [expr {$lvl eq "VDD" ? "vdd_$k" : "vdl_$k"}] Y y_$k]
        append d "Cy_$k y_$k 0 0.001p\n" [inst $k $cell $map]
        lappend prints "i(vdd$k)" "i(vdl$k)" "v(y_$k)"
        lappend posts [list lsdrv [dict create level $lvl] [dict create k $k]]
    }
    return [list $d $m $posts $prints]
}

# ---- results -> meas lines
proc ind::get {res key} {
    set key [string tolower $key]
    if {[dict exists $res $key]} { return [dict get $res $key] }
    return ""
}
proc ind::collect {posts res} {
    set lines {}
    set capref {}
    foreach p $posts {
        lassign $p kind where spec
        switch $kind {
            dc {
                set k [dict get $spec k]
                set i [get $res i(vdd$k)]
                set val [dict create]
                if {$i ne ""} { dict set val leak_vdd [expr {-$i}] }
                if {[dict get $spec ls]} { set il [get $res i(vdl$k)]; if {$il ne ""} { dict set val leak_vddl [expr {-$il}] } }
                foreach o [dict get $spec outs] { dict set val $o [get $res v(o${o}_$k)] }
                lappend lines [list dc $where $val]
            }
            arc {
                set k [dict get $spec k]
                set val [dict create]
                foreach q {d1 t1 e1 v1 d2 t2 e2 v2 v0 l1 l2} { dict set val $q [get $res ${q}_$k] }
                lappend lines [list arc $where [dict merge $spec $val]]
            }
            pinpow {
                set k [dict get $spec k]
                lappend lines [list pinpow $where [dict merge $spec [dict create e1 [get $res e1_$k] e2 [get $res e2_$k]]]]
            }
            cap {
                set k [dict get $spec k]; set vk [dict get $spec vk]
                # reference curve t50(C) of the plain capacitors, per edge
                set val [dict create]
                foreach e {1 2} edge {rise fall} {
                    set tx [get $res x${e}_$k]
                    set ts {}
                    for {set i 0} {$i < [dict get $spec n]} {incr i} { lappend ts [get $res r${e}_${vk}_$i] }
                    dict set val $edge [capfit $ts $tx]
                    dict set val t50_$edge $tx
                }
                lappend lines [list cap $where $val]
            }
            lsdrv {
                set k [dict get $spec k]
                lappend lines [list lsdrv $where [dict create i_vdd [get $res i(vdd$k)] i_vddl [get $res i(vdl$k)] Y [get $res v(y_$k)]]]
            }
            lsth {
                lappend lines [list lsth $where [get $res [dict get $spec k]]]
            }
            seqarc - cons - mpwc - mpwd - seqpinpow { }
            default { lappend lines [list $kind $where $spec] }
        }
    }
    return $lines
}
# capacitance (pF) whose reference t50 equals tx: linear between the bracketing references
proc ind::capfit {ts tx} {
    variable crefs
    if {$tx eq ""} { return "" }
    # the references that reached 50 % inside the window (the largest may not)
    set cs {}; set tv {}
    foreach c $crefs t $ts { if {$t ne ""} { lappend cs $c; lappend tv $t } }
    set n [llength $cs]
    if {$n < 2 || $tx < [lindex $tv 0] || $tx > [lindex $tv end]} { return "" }
    for {set i 0} {$i < $n-2} {incr i} {
        if {$tx <= [lindex $tv $i+1]} break
    }
    set t0 [lindex $tv $i]; set t1 [lindex $tv $i+1]
    set u [expr {($tx - $t0)/($t1 - $t0)}]
    return [expr {[lindex $cs $i] + $u*([lindex $cs $i+1] - [lindex $cs $i])}]
}

# ---- sim CELL CORNER OUTDIR
proc ind::sim {cell corner outdir {libf ""}} {
    if {$libf eq ""} { set libf [libfile $cell $corner] }
    set lib [lib $libf]
    set cg [cellgroup $lib $cell]
    lassign [corner $corner] sect vdd temp
    set supplies [dict create VDD $vdd]
    if {[is_ls $cell]} {
        set vl [vmap $lib VDDL]
        if {$vl eq ""} { error "$libf: no voltage_map for VDDL" }
        dict set supplies VDDL $vl
    }
    set seq [seqspec $cell]
    if {$seq ne ""} {
        lassign [seqdeck $cell $corner $lib $cg $vdd $seq] deck posts
    } else {
        lassign [combdeck $cell $corner $lib $cg $vdd $supplies] deck posts
    }
    set dir [file normalize $outdir]/work/$cell.$corner
    file mkdir $dir
    lassign $deck deck subs
    set i 0
    foreach sd $subs { writef $dir/sub$i.cir $sd; incr i }
    # INDEP_RECOLLECT=1: read the results of the last run again (no simulation; for debugging)
    if {[info exists ::env(INDEP_RECOLLECT)] && [file exists $dir/raw.tcl]} {
        lassign [readf $dir/raw.tcl] res cpu log
    } else {
        lassign [run $dir deck $deck] res cpu log
        writef $dir/raw.tcl [list $res $cpu $log]
    }
    set lines [collect $posts $res]
    if {$seq ne ""} { lappend lines {*}[seqcollect $posts $res] }
    # a hard failure (gmin stepping failing and source stepping then converging is not one)
    if {[regexp -line {^.*(Timestep too small|singular matrix|[Nn]o convergence|iteration limit|[Ss]ource stepping failed).*$} $log msg]} {
        lappend lines [list error {} [string trim $msg]]
    }
    lappend lines [list cpu {} [format %.3f $cpu]]
    lappend lines [list supplies {} $supplies]
    set o "# indep bench measurements: $cell $corner (indep/indep.tcl sim); one Tcl list per line: kind where value\n"
    foreach l $lines { append o $l "\n" }
    file mkdir $outdir
    writef $outdir/$cell.$corner.meas $o
    return $cpu
}
