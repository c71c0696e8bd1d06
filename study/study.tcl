# Supply-noise study (issue 7): which chain variant disturbs a shared 3.3 V supply least
# at equal extracted delay. Every variant is laid out from our cells, DRC/LVS clean and
# C-extracted (picker/verify.tcl: verify::layout), then simulated with a series R-L
# supply and return between the ideal source and the chain's local rails.
#   tclsh study/study.tcl design        -> build/study/variants.tcl
#   tclsh study/study.tcl run CORNER    -> build/study/table_CORNER.txt (one ngspice session)
#   tclsh study/study.tcl report OUT    -> docs/study.md
set root [file dirname [file normalize [info script]]]/..
source $root/picker/pick.tcl
source $root/flow/spice.tcl
source $root/picker/verify.tcl
namespace eval study {
    variable CIN 16e-15
    variable CL 5e-12
    variable TMAX 1.15e-9         ;# the reference: least-area whole-finger chain meeting this (typ, package); 1.3 ns
                                  ;# before the pMOS went to L 0.40 (tau 37.9 -> 33.1 ps): about the same 35 tau
    variable TOL 0.02             ;# equal-delay tolerance
    variable PLANT 1.05           ;# planted wide last stage: peak IDD above the reference's x this
    variable BAND 0.05            ;# picker model band: chains predicted slower than TMAX*(1+BAND) are not tried
    variable STAGGER dotaper_buf_hv_4
    variable NDECAP 4
    variable DECAPCELL dotaper_decap_hv_16
    # decap sweep (package supply): k extracted decap cells lumped on the reference's local rails
    variable SWEEP {0 1 4 16 64 256 1024 4096 16384}
    # supply models: name -> {R ohm, L henry} in series, in the supply and in the return
    variable MODELS {package {0.5 2e-9} grid {2.0 20e-12}}
    variable dir
    variable cache {}
}
# ---- the study's checks (tests/gates.tcl calls them with numbers) ----
# delay t of a variant against the reference's ref: {relative error, within TOL}
proc study::equal {t ref} { set e [expr {($t-$ref)/$ref}]; list $e [expr {abs($e) <= $study::TOL}] }
# planted check: peak IDD b of the planted chain against a of the reference
proc study::raised {a b} { expr {$b > $a*$study::PLANT} }
if {[info exists ::gates_only]} return
set study::dir $root/build/study
file mkdir $study::dir

# a variant: {name fingers stagger-cell decap-cells ?sweep-decaps?}; its layout depends on
# fingers, stagger and decap cells only (variants with the same chain share one layout)
proc study::cname {v} {
    lassign $v name fingers stagger ndecap
    # a fractional first stage (1.89091) would give Magic a cell name with a dot (read as a file
    # extension: "couldn't load file"): the dot becomes p
    return study_[string map {. p} [join $fingers _]][expr {$stagger ne "" ? "_s" : ""}][expr {$ndecap ? "_d$ndecap" : ""}]
}
# lay out one variant; returns the directory of its extracted netlist and its cell name
proc study::build {v} {
    global root
    lassign $v name fingers stagger ndecap
    set cname [study::cname $v]
    set d $root/build/study/layout/$cname
    set err [verify::layout $root $cname $fingers $d $stagger $ndecap]
    if {$err ne ""} { puts stderr "study: $name: $err"; exit 1 }
    return [list $d $cname]
}
proc study::tag {v} { return [string map {- _} [lindex $v 0]] }
# one ngspice session: every variant under every supply model; returns a dict.
# A variant's 5th element adds that many extracted decap cells (m=k) on its local rails;
# a 6th element replaces the supply models for it.
proc study::bench {variants corner models tag {wave {}}} {
    global root
    lassign [spice::corner $corner] lib vdd temp
    set unit $root/build/cells/dotaper_inv_hv_1/pex.spice
    set dcap $root/build/cells/$study::DECAPCELL/pex.spice
    set p [spice::pins $unit dotaper_inv_hv_1]
    # gear integration: trapezoidal stopped at t = 0.1 ps ("timestep too small") on one chain.
    # trtol=1 (ngspice's default 7): issue 47, the package model's ringing peaks were not resolved at
    # the default truncation-error control: a session of 19 circuits gave v2-areacap's edge-2
    # overshoot 38.4 mV and the same circuit alone 42.4 (41.4 with a 1 ps largest step), the
    # reference's edge-1 droop 29.7 mV (33.7 with 1 ps); with trtol=1 the session gives 42.5 and
    # 34.6 at the same run time (measured on the typ session, 501 s against 498 s)
    set deck "* study $tag $corner\n[spice::header $corner].option method=gear trtol=1\n.include $unit\n"
    set per 10e-9
    set body ""; set meas ""; set inc {}
    set h [expr {$vdd/2.0}]
    foreach v $variants {
        lassign $v name fingers stagger ndecap kdec vmodels
        if {$kdec eq ""} { set kdec 0 }
        if {$vmodels eq ""} { set vmodels $models }
        lassign [study::build $v] d cname
        if {$cname ni $inc} { append deck ".include $d/${cname}_pex.spice\n"; lappend inc $cname }
        if {$kdec && $dcap ni $inc} { append deck ".include $dcap\n"; lappend inc $dcap }
        set N [llength $fingers]
        set pre [expr {max(1, round([lindex $fingers 0]/3.0))}]
        foreach {m rl} $vmodels {
            lassign $rl R L
            set t [study::tag $v]_$m
            # ideal supply -> R-L -> local rails; pre-driver on the ideal supply
            append body "VS_$t vs_$t 0 $vdd\nRS_$t vs_$t ls_$t $R\nLS_$t ls_$t vddl_$t $L\n"
            append body "RG_$t vssl_$t lg_$t $R\nLG_$t lg_$t gnd_$t $L\nVG_$t gnd_$t 0 0\n"
            # every circuit its own 10 ohm from the ideal stimulus (issue 41: one 10 ohm shared by every
            # pre-driver of the session slowed the edge with their load, so a chain's figures depended
            # on the others in the session)
            append body "RIN_$t src0 src_$t 10\n"
            set q {}; foreach k $p { lappend q [dict get [dict create A src_$t Y in_$t VDD vdi VSS 0] $k] }
            append body "XP_$t $q dotaper_inv_hv_1 m=$pre\n"
            append body "XC_$t [string map [list IN in_$t OUT out_$t VDD vddl_$t VSS vssl_$t] [spice::pins $d/${cname}_pex.spice $cname]] $cname\n"
            if {$kdec} { append body "XD_$t [string map [list VDD vddl_$t VSS vssl_$t] [spice::pins $dcap $study::DECAPCELL]] $study::DECAPCELL m=$kdec\n" }
            append body "CL_$t out_$t vssl_$t $study::CL\nER_$t rail_$t 0 vddl_$t vssl_$t 1\n"
            set e1 [expr {$N % 2 ? "fall" : "rise"}]; set e2 [expr {$N % 2 ? "rise" : "fall"}]
            # each edge's window: the 10 ns (per) from the start of its input ramp (0.5 ns, 0.5 ns + per);
            # issue 41: from 0.9 ns the first window took in the start of edge 2 (its ramp at 10.5 ns),
            # and its overshoot was the rail at 10.6 ns, which the time steps of the session decided
            set w1 "from=0.5n to=[expr {0.5e-9+$per}]"; set w2 "from=[expr {0.5e-9+$per}] to=[expr {0.5e-9+2*$per}]"
            append meas ".meas tran d1_$t trig v(in_$t) val=$h fall=1 targ v(out_$t) val=$h $e2=1\n"
            append meas ".meas tran d2_$t trig v(in_$t) val=$h rise=1 targ v(out_$t) val=$h $e1=1\n"
            foreach e {1 2} w [list $w1 $w2] {
                # ngspice allows at most 99 par() calls: the source current is measured as it
                # is (negative out of the source) and negated in study::get
                append meas ".meas tran ipk${e}_$t min i(vs_$t) $w\n"
                append meas ".meas tran ign${e}_$t max i(vg_$t) $w\n"
                append meas ".meas tran q${e}_$t integ i(vs_$t) $w\n"
                append meas ".meas tran vmin${e}_$t min v(vddl_$t) $w\n.meas tran vmax${e}_$t max v(vddl_$t) $w\n"
                append meas ".meas tran gmax${e}_$t max v(vssl_$t) $w\n.meas tran gmin${e}_$t min v(vssl_$t) $w\n"
                # what the cells see: local VDD - local VSS
                append meas ".meas tran rmin${e}_$t min v(rail_$t) $w\n"
            }
        }
    }
    # (10 ohm source resistance per circuit, RIN_*: with an ideal VIN on the pre-driver ngspice stopped at
    #  t < 1 ps, "timestep too small", vin#branch)
    append deck "VDI vdi 0 $vdd\nVIN src0 0 PWL(0 0 0.5n 0 0.6n $vdd [expr {0.5e-9+$per}] $vdd [expr {0.6e-9+$per}] 0)\n"
    append deck $body ".tran 5p [expr {1e-9+2*$per}]\n" $meas
    if {[llength $wave]} {
        set sig {}
        foreach v $wave { set t [study::tag $v]_package; lappend sig "i(vs_$t)" "v(vddl_$t)" }
        # quit: in batch mode (ngspice -b) the netlist's .tran runs once more after the .control
        # block unless it ends the session (the typ session ran twice: two sets of .meas results)
        append deck ".control\nrun\nwrdata $study::dir/wave_$corner.txt [join $sig { }]\nquit\n.endc\n"
    }
    append deck ".end\n"
    set fd [open $study::dir/$tag.sp w]; puts $fd $deck; close $fd
    return [spice::run $study::dir $tag.sp]
}
proc study::get {r k} {
    set k [string tolower $k]
    if {![dict exists $r $k]} { puts stderr "study: no result $k"; exit 1 }
    set x [dict get $r $k]
    # current and charge out of the VDD source (measured as i(vs), negative)
    if {[string match ipk* $k] || [string match q* $k]} { set x [expr {-$x}] }
    return $x
}
proc study::delay {r t} { return [expr {([study::get $r d1_$t]+[study::get $r d2_$t])/2.0}] }

# predicted delay of a whole-finger chain (the picker's fitted stage-delay table, as in
# pick::run), driven like the bench (pre-driver of max(1, round(fingers0/3)) fingers)
proc study::predict {F fingers} {
    set cu [dict get $F cu]; set N [llength $fingers]; set T 0.0
    set fprev [expr {[lindex $fingers 0]/double(max(1, round([lindex $fingers 0]/3.0)))}]
    for {set i 0} {$i < $N} {incr i} {
        set cn [expr {$i+1 < $N ? [lindex $fingers [expr {$i+1}]]*$cu : $study::CL}]
        set fi [expr {$cn/([lindex $fingers $i]*$cu)}]
        set T [expr {$T + [pick::stage $F $fprev $fi [expr {$i+1 < $N ? "tab" : "tabc"}]]}]
        set fprev $fi
    }
    return $T
}
# row width (um) of a chain as layout/chain.tcl builds it: cells from x16..x1, taps at the interval
proc study::width {fingers} {
    global root
    if {![info exists ::study::w]} {
        foreach c {tap_hv inv_hv_1 inv_hv_2 inv_hv_4 inv_hv_8 inv_hv_16} {
            set fd [open $root/build/cells/dotaper_$c/cell.lef]; regexp {SIZE ([0-9.]+) BY} [read $fd] -> ::study::w($c); close $fd
        }
    }
    set x $::study::w(tap_hv); set run 0.0
    foreach m $fingers {
        foreach u {16 8 4 2 1} {
            while {$m >= $u} {
                set cw $::study::w(inv_hv_$u)
                if {$run + $cw > $::tpl::tap_max} { set x [expr {$x+$::study::w(tap_hv)}]; set run 0.0 }
                set x [expr {$x+$cw}]; set run [expr {$run+$cw}]; incr m -$u
            }
        }
    }
    return [expr {$x+$::study::w(tap_hv)}]
}
# extracted delay of one variant at typ under the package supply (laid out, DRC/LVS, C-extracted)
proc study::ext {v} {
    set k [lrange $v 1 3]
    if {![dict exists $study::cache $k]} {
        set w [list try [lindex $v 1] [lindex $v 2] [lindex $v 3]]
        set pk [dict create package [dict get $study::MODELS package]]
        dict set study::cache $k [study::delay [study::bench [list $w] typ $pk try] try_package]
        puts "study:   [lindex $v 0] [join [lindex $v 1] ,][expr {[lindex $v 2] ne "" ? " + [lindex $v 2]" : ""}] extracted [format %.1f [expr {1e12*[dict get $study::cache $k]}]] ps"
    }
    return [dict get $study::cache $k]
}
# bisection on extracted delay over candidates ordered by predicted delay, slowest first;
# returns the candidate closest to T (within TOL) or ""
proc study::tune {cands T} {
    set lo 0; set hi [expr {[llength $cands]-1}]
    if {$hi < 0} { return "" }
    set best ""; set be Inf
    set try [list $lo $hi]
    while {1} {
        foreach i $try {
            set t [study::ext [lindex $cands $i]]
            set e [expr {abs($t-$T)/$T}]
            if {$e < $be} { set be $e; set best [lindex $cands $i] }
            if {$e <= $study::TOL} { return [lindex $cands $i] }
        }
        if {$hi - $lo <= 1} break
        set mid [expr {($lo+$hi)/2}]
        if {[study::ext [lindex $cands $mid]] > $T} { set lo $mid } else { set hi $mid }
        set try $mid
    }
    return [expr {$be <= $study::TOL ? $best : ""}]
}
# candidates: one-taper chains m1*f^i (i < N) in whole fingers, f on a fine grid
proc study::tapered {F N stagger} {
    set m1 [expr {round($study::CIN/[dict get $F cu])}]
    set out {}; set seen {}
    # f up to (CL/Cin)^(1/N), the eq. (4) optimum for N stages: above it the chain is only larger
    # and no faster, and the delay is no longer monotonic in f (the bisection needs it to be)
    set fmax [expr {pow($study::CL/($m1*[dict get $F cu]), 1.0/$N)}]
    for {set f 1.2} {$f <= $fmax} {set f [expr {$f*1.005}]} {
        set fi {}; for {set i 0} {$i < $N} {incr i} { lappend fi [expr {max(1, round($m1*pow($f,$i)))}] }
        if {$fi in $seen} continue
        lappend seen $fi; lappend out [list [study::predict $F $fi] $fi]
    }
    return [lmap c [lsort -real -decreasing -index 0 $out] {list x [lindex $c 1] $stagger 0}]
}
# candidates (sorted slowest first, element 0 or 1 the fingers) predicted within 25 % of T:
# the stage table is a few % optimistic, and chains far from T are not worth a layout
proc study::window {cands T} {
    set F [pick::load_fit typ]
    return [lmap c $cands {set fi [lindex $c 1]; set t [study::predict $F $fi]; expr {abs($t-$T) <= 0.25*$T ? $c : [continue]}}]
}
proc study::design {} {
    set F [pick::load_fit typ]
    set m1 [expr {round($study::CIN/[dict get $F cu])}]
    # reference: the least-area whole-finger chain meeting TMAX. Every non-decreasing chain
    # of 2-4 stages from m1 is predicted with the stage table; those predicted within the
    # picker's band of TMAX are laid out and extracted in order of row width until one meets TMAX.
    set c {}
    for {set a $m1} {$a <= 64} {incr a} {
        lappend c [list $m1 $a]
        for {set b $a} {$b <= 64} {incr b} {
            lappend c [list $m1 $a $b]
            for {set d $b} {$d <= 64} {incr d} { lappend c [list $m1 $a $b $d] }
        }
    }
    set c [lmap x $c {expr {[study::predict $F $x] <= $study::TMAX*(1+$study::BAND) ? [list [study::width $x] [tcl::mathop::+ {*}$x] $x] : [continue]}}]
    set c [lsort -real -index 0 [lsort -integer -index 1 $c]]
    set ref ""
    foreach x [lrange $c 0 19] {
        set v [list ref-leastarea [lindex $x 2] "" 0]
        if {[study::ext $v] <= $study::TMAX} { set ref $v; break }
    }
    if {$ref eq ""} { puts stderr "study: no chain among the 20 smallest candidates meets TMAX"; exit 1 }
    set T [study::ext $ref]
    puts "study: reference [join [lindex $ref 1] ,] extracted [format %.1f [expr {1e12*$T}]] ps"
    # 2: steps 4e-4i (pick area mode): the area caps whose chain has fewer stages than the
    # minimum-delay N_o, the cap tuned on the extracted delay
    set A1 [pick::area [dict replace $F m1 $m1] 1 1.0]
    set No [pick::optimum $F [expr {$study::CL/($m1*[dict get $F cu])}]]
    set c2 {}; set seen {}; set refcap ""
    for {set cap [expr {1.01*$A1}]} {$cap < 1000*$A1} {set cap [expr {$cap*1.01}]} {
        if {[catch {pick::run $study::CIN $study::CL area $cap typ} d]} continue
        set fi [dict get $d fingers]
        if {[llength $fi] >= $No || $fi in $seen} continue
        # the reference chain itself is left out (it is variant 4's chain); noted in the report
        if {$fi eq [lindex $ref 1]} { set refcap [format %.4g $cap]; lappend seen $fi; continue }
        lappend seen $fi; lappend c2 [list [study::predict $F $fi] $fi [format %.4g $cap]]
    }
    set c2 [study::window [lsort -real -decreasing -index 0 $c2] $T]
    set v2 [study::tune [lmap x $c2 {list v2-areacap [lindex $x 1] "" 0}] $T]
    if {$v2 eq ""} { puts stderr "study: no area cap gives the reference delay within [expr {100*$study::TOL}] %"; exit 1 }
    set cap2 [lindex [lsearch -inline -index 1 $c2 [lindex $v2 1]] 2]
    # 1: one taper for all stages, one stage more than v2 (so that v2 has fewer stages);
    # the taper tuned on the extracted delay
    set N1 [expr {[llength [lindex $v2 1]]+1}]
    set c1 [lsearch -all -inline -not -index 1 [study::tapered $F $N1 ""] [lindex $ref 1]]
    set v1 [study::tune [study::window [lsearch -all -inline -not -index 1 $c1 [lindex $v2 1]] $T] $T]
    if {$v1 eq ""} { puts stderr "study: no one-taper chain of $N1 stages within the tolerance"; exit 1 }
    set v1 [lreplace $v1 0 0 v1-tapered]
    # 3: one-taper chain whose last stage is split in two halves, the second switched through
    # STAGGER; the taper tuned on the extracted delay (the stagger slows the edge)
    set v3 [study::tune [study::window [study::tapered $F $N1 $study::STAGGER] $T] $T]
    if {$v3 eq ""} { puts stderr "study: no staggered chain within the tolerance"; exit 1 }
    set v3 [lreplace $v3 0 0 v3-staggered]
    # 4: the reference chain with decap cells on its rails
    set v4 [list v4-decap [lindex $ref 1] "" $study::NDECAP]
    set fd [open $study::dir/variants.tcl w]
    puts $fd "# committed copy: study/variants.tcl (make study-update)"
    puts $fd "# generated by study/study.tcl design: name fingers stagger-cell decap-cells"
    puts $fd "set variants [list [list $v1 [lreplace $v2 0 0 v2-areacap] $v3 $v4]]"
    puts $fd "set reference [list $ref]\nset reference_delay $T\nset area_cap [format %.4g [expr {$cap2*1e12}]]\nset area_cap_reference [expr {$refcap eq "" ? "{}" : [format %.4g [expr {$refcap*1e12}]]}]"
    close $fd
    puts "study: wrote $study::dir/variants.tcl"
}
proc study::run {corner} {
    source $study::vfile
    set all [concat [list $reference] $variants]
    set pk [dict create package [dict get $study::MODELS package]]
    set sw [lmap k $study::SWEEP {list sweep-d$k [lindex $reference 1] "" 0 $k $pk}]
    set r [study::bench [concat $all $sw] $corner $study::MODELS table_$corner [expr {$corner eq "typ" ? $variants : {}}]]
    lassign [spice::corner $corner] lib vdd
    set fd [open $study::dir/table_$corner.txt w]
    foreach v $all {
        lassign $v name fingers stagger ndecap
        set fd2 [open [lindex [study::build $v] 0]/layout.log]; set lg [read $fd2]; close $fd2
        regexp {area ([0-9.]+) um2} $lg -> area
        foreach {m rl} $study::MODELS {
            set t [study::tag $v]_$m
            set row [list $name $m [join $fingers ,] $stagger $ndecap $area [study::delay $r $t]]
            foreach e {1 2} {
                lappend row [study::get $r ipk${e}_$t] [study::get $r ign${e}_$t] [study::get $r q${e}_$t] \
                    [expr {$vdd-[study::get $r vmin${e}_$t]}] [expr {[study::get $r vmax${e}_$t]-$vdd}] \
                    [expr {max([study::get $r gmax${e}_$t], -[study::get $r gmin${e}_$t])}]
            }
            foreach e {1 2} { lappend row [expr {$vdd-[study::get $r rmin${e}_$t]}] }
            puts $fd $row
        }
    }
    close $fd
    # decap sweep: k cells, their area, delay, worst droop, worst rail collapse, peak IDD
    set fd [open $study::dir/sweep_$corner.txt w]
    set fd2 [open $::root/build/cells/$study::DECAPCELL/cell.lef]; regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [read $fd2] -> dw dh; close $fd2
    foreach v $sw {
        set t [study::tag $v]_package
        set dr [expr {$vdd - min([study::get $r vmin1_$t], [study::get $r vmin2_$t])}]
        set rc [expr {$vdd - min([study::get $r rmin1_$t], [study::get $r rmin2_$t])}]
        set gb [expr {max([study::get $r gmax1_$t], [study::get $r gmax2_$t], -[study::get $r gmin1_$t], -[study::get $r gmin2_$t])}]
        puts $fd [list [lindex $v 4] [expr {[lindex $v 4]*$dw*$dh}] [study::delay $r $t] $dr $rc $gb \
            [expr {max([study::get $r ipk1_$t], [study::get $r ipk2_$t])}]]
    }
    close $fd
}
# planted check: the reference chain with its last stage doubled must draw more peak current
proc study::plant {} {
    source $study::vfile
    lassign $reference name fingers
    set pf [lreplace $fingers end end [expr {2*[lindex $fingers end]}]]
    set vp [list planted-wide $pf "" 0]
    set m [dict create grid [dict get $study::MODELS grid]]
    set r [study::bench [list $reference $vp] typ $m plant]
    # the larger of the two edges (the one that charges CL)
    set a [expr {max([study::get $r ipk1_[study::tag $reference]_grid], [study::get $r ipk2_[study::tag $reference]_grid])}]
    set b [expr {max([study::get $r ipk1_planted_wide_grid], [study::get $r ipk2_planted_wide_grid])}]
    if {[study::raised $a $b]} { puts "PASS study: planted wide last stage ([join $pf ,]) raises peak IDD [format %.2f [expr {$a*1e3}]] -> [format %.2f [expr {$b*1e3}]] mA"; return 0 }
    puts "FAIL study: planted wide last stage did not raise the peak IDD ([format %.2f [expr {$a*1e3}]] -> [format %.2f [expr {$b*1e3}]] mA)"; return 1
}
# equal-delay check on a table: every variant within TOL of the reference under the same supply
proc study::eqcheck {corner} {
    source $study::vfile
    set fd [open $study::dir/table_$corner.txt]; set rows [split [string trim [read $fd]] \n]; close $fd
    set rname [lindex $reference 0]
    set bad {}
    foreach {m -} $study::MODELS {
        if {[lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows $rname] $m] eq ""} { lappend bad "no $rname/$m row" }
    }
    foreach v $variants {
        foreach {m -} $study::MODELS {
            set r [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows [lindex $v 0]] $m]
            if {$r eq ""} { lappend bad "no [lindex $v 0]/$m row"; continue }
        }
    }
    foreach r $rows {
        lassign $r name m - - - - t
        set ref [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows $rname] $m] 6]
        if {$ref eq ""} continue
        lassign [study::equal $t $ref] e within
        if {!$within} { lappend bad "$name/$m [format %+.1f [expr {100*$e}]] %" }
    }
    if {[llength $bad]} { puts "FAIL study $corner: delays not equal within [expr {100*$study::TOL}] %: [join $bad {, }]"; return 1 }
    puts "PASS study $corner: all [llength $variants] variants within [expr {100*$study::TOL}] % of $rname under each supply model"
    return 0
}
# the variants must be four different chains: no two with the same stages and stagger (decap aside),
# and the area-capped one with fewer stages than the tapered one
proc study::distinct {} {
    source $study::vfile
    set bad {}
    if {[llength $variants] != 4} { lappend bad "[llength $variants] variants instead of 4" }
    for {set i 0} {$i < [llength $variants]} {incr i} {
        for {set j [expr {$i+1}]} {$j < [llength $variants]} {incr j} {
            set a [lindex $variants $i]; set b [lindex $variants $j]
            # decap cells on the rails do not make a different chain: compare stages and stagger
            if {[lrange $a 1 2] eq [lrange $b 1 2]} { lappend bad "[lindex $a 0] and [lindex $b 0] are the same chain ([join [lindex $a 1] ,][expr {[lindex $a 2] ne "" ? " + [lindex $a 2]" : ""}])" }
        }
    }
    set v1 [lsearch -inline -index 0 $variants v1-tapered]; set v2 [lsearch -inline -index 0 $variants v2-areacap]
    if {$v1 ne "" && $v2 ne "" && [llength [lindex $v2 1]] >= [llength [lindex $v1 1]]} {
        lappend bad "v2-areacap has [llength [lindex $v2 1]] stages, not fewer than v1-tapered ([llength [lindex $v1 1]])"
    }
    set names [file tail $study::vfile]
    if {[llength $bad]} { puts "FAIL study variants ($names): [join $bad {; }]"; return 1 }
    puts "PASS study variants ($names): [llength $variants] different chains: [join [lmap v $variants {string cat [lindex $v 0] " " [join [lindex $v 1] ,] [expr {[lindex $v 2] ne "" ? "+[lindex $v 2]" : ""}] [expr {[lindex $v 3] ? "+[lindex $v 3]decap" : ""}]}] {; }]"
    return 0
}
set study::vfile [expr {[info exists env(VARIANTS)] ? $env(VARIANTS) : "$root/study/variants.tcl"}]
switch -- [lindex $argv 0] {
    design { study::design }
    run { study::run [lindex $argv 1] }
    plant { exit [study::plant] }
    layouts { source $study::vfile; foreach v [concat [list $reference] $variants] { study::build $v }; puts "study: reference and [llength $variants] variants laid out, DRC clean, LVS matched, extracted" }
    eqcheck { exit [study::eqcheck [lindex $argv 1]] }
    distinct { exit [study::distinct] }
    default { puts stderr "usage: study.tcl design|run CORNER|plant|eqcheck CORNER|distinct"; exit 2 }
}
