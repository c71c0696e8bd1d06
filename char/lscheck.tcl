# Level-shifter verification (issue 15) on the C-extracted netlist of one cell at one
# process corner and temperature: ONE ngspice run holding independent copies of the cell,
# each with its own VDDL, VDD and input sources:
#   9 clock copies, VDDL 1.08/1.20/1.32 x VDD 3.0/3.3/3.6: a 100 MHz clock (4 periods),
#     then A low 10 ns, then A high 10 ns: function (Y sampled before every edge), delay
#     (50 %-50 %, mean of cycles 2 and 3), output high time (duty-cycle distortion), static
#     supply and input currents in each input state;
#   power sequencing (at the corners of ls::seqcorners) at VDDL 1.20 / VDD 3.3 (supply ramps 2 us, 2 us settling), each with
#     A = 0 and with A = 1 (A tied to the supply of its domain):
#     off:  VDDL = 0 throughout, VDD ramps up;
#     hfirst: VDD ramps up, then VDDL;   lfirst: VDDL ramps up, then VDD.
# and a second ngspice run (leakage, issue 23) with, per supply pair and input state, one copy
#   with A held at DC (.op: the DC supply currents, the leakage the Liberty states) and one copy
#   whose A switches into that state at 1 ns and is held 2 us (Gear integration; the currents
#   averaged over the last 0.5 us are the settled value the .op must agree with). The static
#   windows of the clock run above (trapezoidal integration, 4 ns averages 6-10 ns after a
#   switch) hold the integration's ringing, not the leakage: they bound a crowbar only.
# usage: tclsh char/lscheck.tcl run CELL PEX CORNER OUTDIR  -> OUTDIR/CORNER.dat (Tcl dict)
#        tclsh char/lscheck.tcl check CELL DAT...           -> PASS/FAIL line, exit 0/1
#        tclsh char/lscheck.tcl corners                      -> corner names
# CORNER: <tt|ss|ff|sf|fs>_<m40|25|125>. Bounds (stated in docs/levelshift.md): every sample
# within 10 % of its rail; static supply current per copy and state at most 1 uA (a
# crowbar through the latch or the output stage draws tens of uA).
source [file dirname [info script]]/../flow/spice.tcl
namespace eval ls {
    variable corners {tt_25 ss_m40 ss_25 ss_125 ff_m40 ff_25 ff_125 sf_m40 sf_125 fs_m40 fs_125}
    variable vls {1.08 1.20 1.32}
    variable vhs {3.0 3.3 3.6}
    variable per 10e-9
    variable t0 5e-9
    variable ncyc 4
    variable seqcorners {tt_25 ss_m40 ff_125 sf_m40 fs_125}
    variable tr 0.1e-9
    variable ibound 1e-6
    # VDD unpowered (lfirst, phase 1): current into the VDD rail from VDDL or the input. Not a
    # crowbar (no path VDD to VSS): lsup's MN2 passes A = 1 to XB, whose pMOS drain diode
    # conducts into the unpowered NWell (1.3 uA at mos_ff 125 C). Stated bound:
    variable ibackpwr 5e-6
    variable seqv {1.20 3.3}
    # leakage run: settling time of the settled copies and the window averaged at its end
    variable tset 2e-6
    variable tavg 0.5e-6
    # DC (.op) leakage power of a state against the settled transient value: within this
    # fraction of the DC value (measured agreement 0.02 %; a windowed average of a trapezoidal
    # transient 6-10 ns after a switch is 100x off)
    variable dctol 0.05
    variable ramp 2e-6
    # output levels: high at least hi x its rail, low at most lo x its rail
    variable lo 0.1
    variable hi 0.9
}
# ---- the bounds (tests/gates.tcl calls them with numbers) ----
# output sample v (V) of a domain with rail vout, expected exp (1 high, 0 low)
proc ls::level_ok {v vout exp} { expr {$exp ? $v >= $ls::hi*$vout : $v <= $ls::lo*$vout} }
# static current i (A, either sign) within the bound bnd (ibound, or ibackpwr for VDD unpowered)
proc ls::current_ok {i bnd} { expr {abs($i) <= $bnd} }
# DC leakage power pdc (W) against the settled transient value pst (W) of the same state
proc ls::settled_ok {pdc pst} { expr {abs($pst-$pdc) <= $ls::dctol*abs($pdc)} }
# leakage power (W) of one state from its supply currents (A, either sign): each supply's
# |I| x V, summed over VDD and VDDL (the one value of the Liberty's leakage_power group)
proc ls::leakpower {ih il vh vl} { expr {abs($ih)*$vh + abs($il)*$vl} }
proc ls::die {msg} { puts stderr "lscheck: $msg"; exit 2 }
proc ls::dir {cell} { expr {[string match *lsup* $cell] ? "up" : "dn"} }
proc ls::parse {corner} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(m40|25|125)$} $corner -> p t]} { ls::die "bad corner '$corner' (e.g. ss_m40)" }
    return [list mos_$p [string map {m -} $t]]
}
proc ls::load {cell} { expr {[regexp {_([0-9]+)$} $cell -> n] ? 10e-15*$n : 10e-15} }
# time of edge i of the clock (i = 0 rises)
proc ls::tedge {i} { expr {$ls::t0 + $i*$ls::per/2.0} }
proc ls::deck {cell pex corner} {
    variable vls; variable vhs; variable per; variable ncyc; variable tr; variable ramp
    lassign [ls::parse $corner] lib temp
    set pins [spice::pins $pex $cell]
    if {$pins ne "A Y VDDL VDD VSS"} { ls::die "$cell: pins '$pins', expected 'A Y VDDL VDD VSS'" }
    set up [expr {[ls::dir $cell] eq "up"}]
    set cl [ls::load $cell]
    set d "* lscheck $cell $corner\n.lib cornerMOShv.lib $lib\n.temp $temp\n.option noinit\n.include [file normalize $pex]\n"
    set m ""
    set nedge [expr {2*$ncyc}]
    set tA [ls::tedge $nedge]; set tB [expr {$tA + 10e-9}]; set tC [expr {$tB + 10e-9}]
    set k 0
    foreach vl $vls { foreach vh $vhs {
        set vin [expr {$up ? $vl : $vh}]; set vout [expr {$up ? $vh : $vl}]
        append d "VL$k l$k 0 $vl\nVH$k h$k 0 $vh\n"
        set pwl "0 0"
        for {set i 0} {$i < $nedge} {incr i} {
            set a [expr {$i % 2 ? $vin : 0}]; set b [expr {$i % 2 ? 0 : $vin}]
            append pwl " [ls::tedge $i] $a [expr {[ls::tedge $i]+$tr}] $b"
        }
        append pwl " $tB 0 [expr {$tB+$tr}] $vin"
        append d "VA$k a$k 0 PWL($pwl)\nX$k a$k y$k l$k h$k 0 $cell\nC$k y$k 0 $cl\n"
        # samples before every edge, then in the two static states
        for {set i 1} {$i <= $nedge} {incr i} { append m ".meas tran s${k}_$i find v(y$k) at=[expr {[ls::tedge $i]-0.1e-9}]\n" }
        append m ".meas tran s${k}_lo find v(y$k) at=[expr {$tB-0.1e-9}]\n.meas tran s${k}_hi find v(y$k) at=[expr {$tC-0.1e-9}]\n"
        # delays and high time over cycles 2..3
        set hi [expr {$vin/2.0}]; set ho [expr {$vout/2.0}]
        foreach c {2 3} {
            append m ".meas tran dr${k}_$c trig v(a$k) val=$hi rise=$c targ v(y$k) val=$ho rise=$c\n"
            append m ".meas tran df${k}_$c trig v(a$k) val=$hi fall=$c targ v(y$k) val=$ho fall=$c\n"
            append m ".meas tran th${k}_$c trig v(y$k) val=$ho rise=$c targ v(y$k) val=$ho fall=$c\n"
        }
        foreach st {lo hi} t1 [list $tB $tC] {
            set w "from=[expr {$t1-4e-9}] to=[expr {$t1-0.1e-9}]"
            append m ".meas tran ih${k}_$st avg i(VH$k) $w\n.meas tran il${k}_$st avg i(VL$k) $w\n.meas tran ia${k}_$st avg i(VA$k) $w\n"
        }
        dict set ::ls::copies $k [list vl $vl vh $vh vin $vin vout $vout]
        incr k
    } }
    set m1 [join [lmap l [split [string trim $m] \n] { string range $l 1 end }] \n]
    set tran2 ""
    if {$corner ni $ls::seqcorners} { append d ".control\ntran 50p $tC\n$m1\n.endc\n.end\n"; return $d }
    # sequencing copies (at the corners of seqcorners)
    set m ""
    lassign $ls::seqv vl vh
    set r $ramp
    set T1 0; set T2 [expr {2*$r}]; set Tend [expr {4*$r}]
    foreach seq {off hfirst lfirst} {
        switch $seq {
            off    { set pl "0 0"; set ph "0 0 $r $vh" }
            hfirst { set pl "0 0 $T2 0 [expr {$T2+$r}] $vl"; set ph "0 0 $r $vh" }
            lfirst { set pl "0 0 $r $vl"; set ph "0 0 $T2 0 [expr {$T2+$r}] $vh" }
        }
        foreach a {0 1} {
            set n ${seq}$a
            append d "VL$n l$n 0 PWL($pl)\nVH$n h$n 0 PWL($ph)\n"
            # A = 1: tied to the supply of its domain (its driver's rail)
            if {$a} { append d "EA$n ax$n 0 [expr {$up ? "l$n" : "h$n"}] 0 1\nRA$n ax$n a$n 1\n" } else { append d "VA$n a$n 0 0\n" }
            append d "X$n a$n y$n l$n h$n 0 $cell\nC$n y$n 0 $cl\n"
            foreach phase {1 2} t1 [list $T2 $Tend] {
                append m ".meas tran q${n}_$phase find v(y$n) at=[expr {$t1-0.1e-6}]\n"
                append m ".meas tran qh${n}_$phase avg i(VH$n) from=[expr {$t1-0.5*$r}] to=[expr {$t1-0.1e-6}]\n"
                append m ".meas tran ql${n}_$phase avg i(VL$n) from=[expr {$t1-0.5*$r}] to=[expr {$t1-0.1e-6}]\n"
            }
            append m ".meas tran pkh${n} min i(VH$n)\n.meas tran pkl${n} min i(VL$n) from=0 to=$Tend\n"
        }
    }
    # one ngspice run, two transients: the clock part at a 10 ps step, the sequencing part
    # (microsecond ramps) at 5 ns; the measurements of each part after its own transient
    set m2 [join [lmap l [split [string trim $m] \n] { string range $l 1 end }] \n]
    append d ".control\ntran 50p $tC\n$m1\ntran 10n $Tend\n$m2\n.endc\n.end\n"
    return $d
}
# leakage deck: per supply pair k and state st (lo: A = 0, hi: A = its rail) a DC copy
# d<k><st> (.op) and a settled copy s<k><st> (A switches into the state at 1 ns)
proc ls::dcdeck {cell pex corner} {
    variable vls; variable vhs; variable tset; variable tavg
    lassign [ls::parse $corner] lib temp
    set up [expr {[ls::dir $cell] eq "up"}]
    set cl [ls::load $cell]
    set d "* lscheck leakage $cell $corner\n.lib cornerMOShv.lib $lib\n.temp $temp\n.option noinit method=gear\n.include [file normalize $pex]\n"
    set c ""; set k 0
    foreach vl $vls { foreach vh $vhs {
        set vin [expr {$up ? $vl : $vh}]
        foreach st {lo hi} {
            set v [expr {$st eq "hi" ? $vin : 0}]; set nv [expr {$st eq "hi" ? 0 : $vin}]
            set n d$k$st
            append d "VL$n l$n 0 $vl\nVH$n h$n 0 $vh\nVA$n a$n 0 $v\nX$n a$n y$n l$n h$n 0 $cell\nC$n y$n 0 $cl\n"
            append c "let od${k}_${st}_h = i(VH$n)\nlet od${k}_${st}_l = i(VL$n)\nlet od${k}_${st}_a = i(VA$n)\nlet od${k}_${st}_y = v(y$n)\n"
            append c "print od${k}_${st}_h od${k}_${st}_l od${k}_${st}_a od${k}_${st}_y\n"
            set n s$k$st
            append d "VL$n l$n 0 $vl\nVH$n h$n 0 $vh\nVA$n a$n 0 PWL(0 $nv 1n $nv [expr {1e-9+$ls::tr}] $v)\nX$n a$n y$n l$n h$n 0 $cell\nC$n y$n 0 $cl\n"
        }
        incr k
    } }
    set m ""
    for {set i 0} {$i < $k} {incr i} {
        foreach st {lo hi} {
            set w "from=[expr {$tset-$tavg}] to=$tset"
            append m "meas tran os${i}_${st}_h avg i(VHs$i$st) $w\nmeas tran os${i}_${st}_l avg i(VLs$i$st) $w\n"
        }
    }
    # the .op first (its prints), then the settled transient and its measurements
    append d ".control\nop\n${c}tran 10n $tset\n$m.endc\n.end\n"
    return $d
}
proc ls::run {cell pex corner out} {
    set ::ls::copies {}
    file mkdir $out
    set f [open $out/$corner.sp w]; puts $f [ls::deck $cell $pex $corner]; close $f
    set res [spice::run $out $corner.sp]
    set f [open $out/$corner.dc.sp w]; puts $f [ls::dcdeck $cell $pex $corner]; close $f
    set dc [spice::run $out $corner.dc.sp]
    set f [open $out/$corner.dat w]
    puts $f [list cell $cell corner $corner copies $::ls::copies res $res dc $dc]
    close $f
}
proc ls::get {res k} { if {[dict exists $res $k]} { dict get $res $k } else { return "" } }
# evaluate one corner's results: returns {errors summary}
proc ls::eval {dat} {
    variable ncyc; variable ibound; variable ibackpwr
    set cell [dict get $dat cell]; set corner [dict get $dat corner]; set res [dict get $dat res]
    set up [expr {[ls::dir $cell] eq "up"}]
    set err {}; set sum {}
    dict for {k c} [dict get $dat copies] {
        set vout [dict get $c vout]
        set tag "[dict get $c vl]/[dict get $c vh] V"
        for {set i 1} {$i <= 2*$ncyc} {incr i} {
            set exp [expr {$i % 2}]   ;# sample before edge i: after edge i-1 (even edges rise)
            set v [ls::get $res s${k}_$i]
            if {$v eq ""} { lappend err "$tag sample $i missing"; continue }
            if {![ls::level_ok $v $vout $exp]} { lappend err "$tag cycle sample $i: Y=[format %.2f $v] V, expected [expr {$exp ? "high" : "low"}]" }
        }
        foreach st {lo hi} exp {0 1} {
            set v [ls::get $res s${k}_$st]
            if {$v eq "" || ![ls::level_ok $v $vout $exp]} { lappend err "$tag static A=$exp: Y=$v" }
            foreach src {ih il} {
                set i [ls::get $res ${src}${k}_$st]
                if {$i eq ""} { lappend err "$tag static current $src missing"; continue }
                if {![ls::current_ok $i $ibound]} { lappend err "$tag A=$exp: [expr {$src eq "ih" ? "IDD" : "IDDL"}] [format %.3g [expr {abs($i)}]] A > $ibound A" }
                dict set sum i${src}_${st}_$k [expr {abs($i)}]
            }
            dict set sum ia_${st}_$k [expr {abs([ls::get $res ia${k}_$st])}]
        }
        # leakage (issue 23): DC (.op) per supply and state, against the settled transient
        set dc [expr {[dict exists $dat dc] ? [dict get $dat dc] : {}}]
        foreach st {lo hi} exp {0 1} {
            set q {}
            foreach x {od_h od_l os_h os_l} {
                lassign [split $x _] kind sup
                lappend q [ls::get $dc ${kind}${k}_${st}_$sup]
            }
            if {"" in $q} { lappend err "$tag A=$exp: DC or settled leakage not measured"; continue }
            lassign $q dh dl sh sl
            set pdc [ls::leakpower $dh $dl [dict get $c vh] [dict get $c vl]]
            set pst [ls::leakpower $sh $sl [dict get $c vh] [dict get $c vl]]
            dict set sum dch_${st}_$k [expr {abs($dh)}]; dict set sum dcl_${st}_$k [expr {abs($dl)}]
            dict set sum pdc_${st}_$k $pdc; dict set sum pst_${st}_$k $pst
            if {![ls::settled_ok $pdc $pst]} { lappend err "$tag A=$exp: DC leakage [format %.4g [expr {$pdc*1e12}]] pW, settled [format %.4g [expr {$pst*1e12}]] pW: more than [expr {$ls::dctol*100}] % apart" }
            set yd [ls::get $dc od${k}_${st}_y]
            if {![ls::level_ok $yd $vout $exp]} { lappend err "$tag DC A=$exp: Y=$yd" }
        }
        set dr {}; set df {}; set th {}
        foreach cy {2 3} {
            foreach v {dr df th} { set x [ls::get $res ${v}${k}_$cy]; if {$x ne ""} { lappend $v $x } }
        }
        if {[llength $dr] < 2 || [llength $df] < 2 || [llength $th] < 2} { lappend err "$tag delay/high time not measured" ; continue }
        foreach v {dr df th} { dict set sum ${v}_$k [expr {[tcl::mathop::+ {*}[set $v]]/2.0}] }
    }
    # sequencing (corners of seqcorners)
    if {$corner ni $ls::seqcorners} { return [list $err $sum] }
    set vl [lindex $ls::seqv 0]; set vh [lindex $ls::seqv 1]
    set vout [expr {$up ? $vh : $vl}]
    foreach seq {off hfirst lfirst} {
        foreach a {0 1} {
            set n ${seq}$a
            foreach ph {1 2} {
                set q [ls::get $res q${n}_$ph]
                if {$q eq ""} { lappend err "sequencing $n: output missing"; continue }
                dict set sum q_${n}_$ph $q
                # expected: both supplies up (phase 2 of hfirst/lfirst): Y = A; VDDL off (off,
                # phase 1 of hfirst): Y = 0 (lsup powers up low; lsdn's output rail is off)
                if {$ph == 2 && $seq ne "off"} { set exp $a } elseif {$seq eq "off" || $seq eq "hfirst"} { set exp 0 } else { set exp "" }
                if {$exp ne "" && ![ls::level_ok $q $vout $exp]} { lappend err "sequencing $seq A=$a phase $ph: Y=[format %.3f $q] V, expected [expr {$exp ? "high" : "low"}]" }
                foreach s {qh ql} {
                    set i [ls::get $res ${s}${n}_$ph]
                    if {$i eq ""} { lappend err "sequencing $n current missing"; continue }
                    dict set sum ${s}_${n}_$ph [expr {abs($i)}]
                    set bnd [expr {$seq eq "lfirst" && $ph == 1 && $s eq "qh" ? $ibackpwr : $ibound}]
                    if {![ls::current_ok $i $bnd]} { lappend err "sequencing $seq A=$a phase $ph: [expr {$s eq "qh" ? "IDD" : "IDDL"}] [format %.3g [expr {abs($i)}]] A > $bnd A" }
                }
            }
            dict set sum pk_$n [expr {-[ls::get $res pkh$n]-[ls::get $res pkl$n]}]
        }
    }
    return [list $err $sum]
}
# sourced by char/lsreport.tcl: procedures only
if {[file tail $argv0] ne "lscheck.tcl"} return
set cmd [lindex $argv 0]
switch -- $cmd {
    corners { puts $ls::corners }
    run {
        if {[llength $argv] != 5} { ls::die "usage: lscheck.tcl run CELL PEX CORNER OUTDIR" }
        lassign $argv - cell pex corner out
        ls::parse $corner
        if {![file readable $pex]} { ls::die "cannot read $pex" }
        ls::run $cell $pex $corner $out
    }
    check {
        if {[llength $argv] < 3} { ls::die "usage: lscheck.tcl check CELL DAT..." }
        set cell [lindex $argv 1]; set bad {}; set n 0
        foreach f [lrange $argv 2 end] {
            if {![file readable $f]} { ls::die "cannot read $f" }
            set fd [open $f]; set dat [read $fd]; close $fd
            if {[dict get $dat cell] ne $cell} { ls::die "$f is not of $cell" }
            lassign [ls::eval $dat] err sum
            foreach e $err { lappend bad "[dict get $dat corner]: $e" }
            incr n
        }
        if {$n != [llength $ls::corners]} { lappend bad "$n corner results, expected [llength $ls::corners]" }
        if {[llength $bad]} { puts "LSCHECK $cell: FAIL [llength $bad] error(s): [join [lrange $bad 0 5] {; }]"; exit 1 }
        puts "LSCHECK $cell: PASS function, delay, sequencing, static current and DC leakage (settled value within [expr {$ls::dctol*100}] %) at $n corners x 9 supply pairs"
    }
    default { ls::die "usage: lscheck.tcl run|check|corners ..." }
}
