# Proof of a picked chain: lay it out from our cells (layout/chain.tcl), the kit's DRC,
# Magic extraction, netgen LVS against a schematic written from the picked stages,
# then ngspice on the C-extracted layout with CL at the output and the input driven
# by a pre-driver (extracted dotaper_inv_hv_1, m = fingers[0]/taper, at least 1) fed by
# a 100 ps ramp, so the first stage sees an in-chain slew. Delay: chain input 50 % to
# output 50 %, mean of both edges; Cin: gate charge through a 0 V probe / VDD.
# Band: BAND (relative), stated in docs/picker.md before the acceptance cases were run.
# FOLD: picked chains are folded into rows of at most FOLD um (layout/chain_fold.tcl)
namespace eval verify { variable BAND 0.05; variable FOLD 80 }
# the proof's verdict (tests/gates.tcl calls it with numbers): predicted delay T and extracted
# delay sim (s), mode delay|area and its limit lim (T_max s | A_max m2), eq. (1) area aeq (m2),
# requested and extracted Cin (F); returns the list of failed conditions (empty: proved)
proc verify::judge {T sim mode lim aeq creq cin} {
    set fails {}
    if {abs(($sim-$T)/$T) > $verify::BAND} { lappend fails "prediction outside the band" }
    if {$mode eq "delay" && $sim > $lim*(1+$verify::BAND)} { lappend fails "extracted delay above T_max x (1 + band)" }
    if {$mode eq "area" && $aeq > $lim*(1+1e-9)} { lappend fails "eq. (1) area above A_max" }
    set cerr [expr {($cin-$creq)/$creq}]
    if {abs($cerr) > $pick::CINTOL} { lappend fails "extracted Cin [format %+.1f [expr {100*$cerr}]]% from the requested" }
    return $fails
}
proc verify::sh {log args} {
    if {[catch {exec {*}$args >& $log}]} { return 0 }
    return 1
}
# first: optional first-stage spec {n j wn wp} (pick.tcl: n whole + j narrow fingers)
proc verify::layout {root name fingers dir {stagger ""} {ndecap 0} {first ""}} {
    # one layout per distinct stage list; reused across corners
    # (stale when a script that draws or checks it is newer than its stamp)
    set fresh [expr {[file exists $dir/ok] && [file exists $dir/${name}_pexm.spice]}]
    foreach f {layout/chain.tcl layout/chain_fold.tcl layout/gen.tcl picker/verify.tcl flow/gds.tcl flow/gds_post.py flow/drc.py flow/extract.tcl flow/lvs.tcl flow/klvs.py} {
        if {$fresh && [file mtime $root/$f] > [file mtime $dir/ok]} { set fresh 0 }
    }
    if {$fresh} { return "" }
    file delete -force $dir/ok
    file mkdir $dir
    foreach {k v} [list STAGGER $stagger DECAP $ndecap FIRST $first] { if {$v ne "" && $v ne "0"} { set ::env($k) $v } else { unset -nocomplain ::env($k) } }
    set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    set magic [list magic -dnull -noconsole -rcfile $rc]
    set ::env(NAME) $name; set ::env(FINGERS) $fingers; set ::env(OUTDIR) $dir; set ::env(ROOT) $root
    if {![verify::sh $dir/layout.log {*}$magic $root/layout/chain.tcl] || ![file exists $dir/$name.mag]} { return "layout failed (see $dir/layout.log)" }
    set ::env(CELL) $name; set ::env(MAGDIR) $dir; set ::env(OUT) $dir/raw.gds
    if {![verify::sh $dir/gds.log {*}$magic $root/flow/gds.tcl]} { return "GDS failed" }
    set py $::env(PYTHON_EXE)
    if {![verify::sh $dir/post.log $py $root/flow/gds_post.py $dir/raw.gds $dir/chain.gds]} { return "GDS post-process failed" }
    if {![verify::sh $dir/drc.out $py $root/flow/drc.py $name $dir/chain.gds $dir/drc]} {
        set fd [open $dir/drc.out]; set m [string trim [read $fd]]; close $fd; return $m
    }
    set ::env(OUTDIR) $dir; set ::env(FLAT) 1; set ::env(MERGE) 1
    if {![verify::sh $dir/extract.log {*}$magic $root/flow/extract.tcl]} { unset ::env(FLAT) ::env(MERGE); return "extraction failed" }
    unset ::env(FLAT) ::env(MERGE)
    # schematic from the picked circuit: stage i is fingers[i] x (Wn 1.1 / Wp 2.1 um)
    set s ""
    foreach c [concat [expr {$stagger ne "" ? $stagger : {}}] [expr {$ndecap ? "dotaper_decap_hv_16" : {}}]] {
        set fd [open $root/cells/$c/$c.cdl]; append s [read $fd]; close $fd
    }
    append s "* $name: buffer chain picked by dotaper (stage fingers: $fingers"
    if {$stagger ne ""} { append s "; last stage split in two halves, the second driven through $stagger" }
    if {$ndecap} { append s "; $ndecap x dotaper_decap_hv_16 on the rails" }
    append s ")\n.subckt $name IN OUT VDD VSS\n"
    set N [llength $fingers]
    # MOS as M-cards, the kit's CDL form (flow/cdl_mcards.tcl): w = total of the m fingers
    proc inv {i y a m} {
        set wn [format %.6g [expr {$::tpl::Wn*$m}]]; set wp [format %.6g [expr {$::tpl::Wp*$m}]]
        return "MN$i $y $a VSS VSS sg13_hv_nmos m=1 w=$wn\u l=$::tpl::L\u ng=$m\nMP$i $y $a VDD VDD sg13_hv_pmos m=1 w=$wp\u l=$::tpl::Lp\u ng=$m\n"
    }
    for {set i 0} {$i < $N} {incr i} {
        set a [expr {$i == 0 ? "IN" : "n$i"}]; set y [expr {$i == $N-1 ? "OUT" : "n[expr {$i+1}]"}]
        set m [lindex $fingers $i]
        if {$i == 0 && ($first ne "" ? [lindex $first 1] > 0 : abs($m-round($m)) > 1e-6)} {
            # first stage (Cin honoured): n whole fingers and j fingers of wn / wp
            if {$first ne ""} { lassign $first n j wn wp } else { lassign [pick::first_of $m] n j wn wp }
            if {$n} { append s [inv 0 $y $a $n] }
            set tn [format %.6g [expr {$wn*$j}]]; set tp [format %.6g [expr {$wp*$j}]]
            append s "MN0w $y $a VSS VSS sg13_hv_nmos m=1 w=${tn}u l=$::tpl::L\u ng=$j\nMP0w $y $a VDD VDD sg13_hv_pmos m=1 w=${tp}u l=$::tpl::Lp\u ng=$j\n"
        } elseif {$i == $N-1 && $stagger ne ""} {
            set sa [expr {($m+1)/2}]
            append s [inv ${i}a $y $a $sa] "XSTAG $a nD VDD VSS $stagger\n" [inv ${i}b $y nD [expr {$m-$sa}]]
        } else { append s [inv $i $y $a $m] }
    }
    for {set i 0} {$i < $ndecap} {incr i} { append s "XDEC$i VDD VSS dotaper_decap_hv_16\n" }
    append s ".ends\n"
    set fd [open $dir/$name.cdl w]; puts -nonewline $fd $s; close $fd
    if {![verify::sh $dir/lvs.out tclsh $root/flow/lvs.tcl $name $dir/${name}_lvs.spice $dir/$name.cdl $dir/lvs.rpt]} {
        set fd [open $dir/lvs.out]; set m [string trim [read $fd]]; close $fd; return $m
    }
    # second LVS, the kit's KLayout deck on the delivered GDS (flat; the chain's own tap cells
    # tie the bodies): netgen above compares Magic's extraction of the .mag, which does not
    # see a contact that the GDS writer drops (e.g. a Via1 too small for a cut)
    if {![verify::sh $dir/klvs.out $py $root/flow/klvs.py block $name $dir/chain.gds $dir/$name.cdl $dir/klvs]} {
        set fd [open $dir/klvs.out]; set m [string trim [read $fd]]; close $fd; return "kit LVS on chain.gds: $m"
    }
    close [open $dir/ok w]
    return ""
}
proc verify::run {root case o d} {
    set corner [dict get $d corner]
    set fing [dict get $d fingers]; set N [llength $fing]
    set tag [file tail $case]
    set unit $root/build/cells/dotaper_inv_hv_1/pex.spice
    if {![file exists $unit]} { puts stderr "dotaper: $unit missing: run make first"; return 2 }
    set first [expr {[dict exists $d first] ? [dict get $d first] : [pick::first_of [lindex $fing 0]]}]
    set name chain_[join [concat [pick::first_tag $first] [lrange $fing 1 end]] _]_f$verify::FOLD
    set ldir $root/build/chains/$name
    set ::env(FOLD) $verify::FOLD
    set err [verify::layout $root $name $fing $ldir "" 0 $first]
    unset ::env(FOLD)
    if {$err ne ""} { puts "FAIL $tag $corner layout of [join $fing ,]: $err"; return 1 }
    set dir $root/build/verify/${tag}_$corner
    file mkdir $dir
    lassign [spice::corner $corner] lib vdd temp
    set pins [spice::pins $unit dotaper_inv_hv_1]
    set pre [expr {[dict exists $d pre] ? [dict get $d pre] : max(1, round([lindex $fing 0]/[dict get $d taper]))}]
    set p {}; foreach q $pins { lappend p [dict get [dict create A src Y drv VDD VDD VSS VSS] $q] }
    set T [dict get $d delay]
    set per [expr {max(4e-9, 6*$T)}]
    set deck "* verify $tag $corner\n[spice::header $corner].include $unit\n.include $ldir/${name}_pexm.spice\n"
    append deck "VDD VDD 0 $vdd\nVSS VSS 0 0\n"
    append deck "VIN src 0 PWL(0 0 1n 0 1.1n $vdd [expr {1e-9+$per}] $vdd [expr {1.1e-9+$per}] 0)\n"
    append deck "XPRE $p dotaper_inv_hv_1 m=$pre\nVPROBE drv s0 0\n"
    append deck "XCHAIN [string map {IN s0 OUT out} [spice::pins $ldir/${name}_pexm.spice $name]] $name\n"
    append deck "CL out 0 [dict get $d cl]\n"
    set h [expr {$vdd/2.0}]
    set e1 [expr {$N % 2 ? "fall" : "rise"}]; set e2 [expr {$N % 2 ? "rise" : "fall"}]
    append deck ".tran 2p [expr {1e-9+2*$per}]\n"
    append deck ".meas tran d1 trig v(s0) val=$h fall=1 targ v(out) val=$h $e2=1\n"
    append deck ".meas tran d2 trig v(s0) val=$h rise=1 targ v(out) val=$h $e1=1\n"
    append deck ".meas tran qa integ i(vprobe) from=0.5n to=[expr {1e-9+$per-0.1e-9}]\n"
    append deck ".meas tran qb integ i(vprobe) from=[expr {1e-9+$per-0.1e-9}] to=[expr {1e-9+2*$per}]\n.end\n"
    set fd [open $dir/verify.sp w]; puts $fd $deck; close $fd
    set r [spice::run $dir verify.sp]
    foreach k {d1 d2 qa qb} { if {![dict exists $r $k]} { puts "FAIL $tag $corner: simulation gave no $k (see $dir)"; return 1 } }
    set sim [expr {([dict get $r d1]+[dict get $r d2])/2.0}]
    set cin [expr {(abs([dict get $r qa])+abs([dict get $r qb]))/2.0/$vdd}]
    set err [expr {($sim-$T)/$T}]
    set mode [dict get $d mode]; set lim [dict get $d limit]
    set limtxt ""
    if {$mode eq "delay"} { set limtxt " T_max=[pick::eng $lim s]" }
    set F [pick::load_fit $corner]
    set aeq [pick::rarea $F $fing]
    if {$mode eq "area"} { set limtxt " A_max=[pick::eng [expr {$lim*1e12}] um2]" }
    set cerr [expr {($cin-[dict get $d cin])/[dict get $d cin]}]
    set fails [verify::judge $T $sim $mode $lim $aeq [dict get $d cin] $cin]
    set ok [expr {![llength $fails]}]
    set line "$tag $corner N=$N f=[format %.3f [dict get $d taper]] fingers=[join $fing ,] Cin=[pick::eng [dict get $d cin] F]/extracted [pick::eng $cin F] ([format %+.1f [expr {100*$cerr}]]%) predicted=[pick::eng $T s] extracted=[pick::eng $sim s] error=[format %+.2f [expr {100*$err}]]% band=±[expr {100*$verify::BAND}]%$limtxt area=[pick::eng [expr {$aeq*1e12}] um2] paper=[join [dict get $d paper_fingers] ,]/[pick::eng [dict get $d paper_delay] s]/[pick::eng [expr {[dict get $d paper_area]*1e12}] um2] (layout DRC clean, LVS match)"
    set fd [open $dir/result.txt w]; puts $fd $line; close $fd
    puts "[expr {$ok ? "PASS" : "FAIL"}] $line[expr {$ok ? "" : ": [join $fails {; }]"}]"
    return [expr {$ok ? 0 : 1}]
}
