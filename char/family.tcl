# Buffer taper and delay-family checks (issue 13, items 2 and 3), by ngspice on the extracted
# netlists (parallel fingers merged, char::reduce), independent of the Liberty tables.
#   tclsh char/family.tcl measure CORNER OUT.dat CELL[=PEX] ...
#       inverters (dotaper_inv_hv_1: Cu, the unit input capacitance) and delay cells at the
#       datasheet point (ideal ramp, 20-80 % slew char::ds_slew, load 8 fF); buffers on a load
#       grid Cu*2^(k/2) from 2 Cu up to their table limit (char::loads). PEX overrides the
#       netlist of CELL (damage tests, the first-release reference); its subckt is CELL.
#   tclsh char/family.tcl check CORNER DAT REF.dat   PASS/FAIL lines, exit 1 on any FAIL
#   tclsh char/family.tcl report OUT.md TYP.dat SLOW.dat REFTYP.dat REFSLOW.dat
# Quantities per cell: delay 50 %-50 % of the rising and falling output, Cin = input charge
# of the rising input edge / VDD (as char/bench.tcl), energy per edge = supply energy of the
# cell (load included) plus the energy its input charge costs the driver (Q*VDD per cycle),
# mean of both edges.
source [file dirname [info script]]/common.tcl
namespace eval fam {
    variable load_dly 0.008   ;# pF, datasheet load of a drive-1 cell
    variable W 20e-9          ;# s, time between the input edges (every output settles)
    # limits of fam::check (tests/gates.tcl calls the procedures below with numbers)
    variable pairgain 0.15    ;# buf_2N at least this much faster than buf_N at 8 N Cu (mean of both edges)
    variable dlycin 10.0      ;# fF, largest input capacitance of a delay cell
    variable stagetol 0.10    ;# delay per stage within this of the first release's (typ)
    variable energyratio 0.5  ;# energy per edge per stage at most this times the first release's (typ)
    variable holdclass {dotaper_dlygate_hv_03 {250 350} dotaper_dlygate_hv_06 {500 700}}   ;# ps, typ
}
# buffer pair: mean delays t1 of buf_N and t2 of buf_2N at the same load
proc fam::pair_ok {t1 t2} { expr {1.0 - $t2/$t1 >= $fam::pairgain} }
# a larger buffer's delay t against a smaller one's ts at the same load and edge
proc fam::notslower {t ts} { expr {$t <= $ts} }
proc fam::cin_ok {cin} { expr {$cin <= $fam::dlycin} }
# delays of dly_hv_1..4: the indexes i whose delay is not above that of i-1
proc fam::notincreasing {ts} {
    set bad {}
    for {set i 1} {$i < [llength $ts]} {incr i} { if {[lindex $ts $i] <= [lindex $ts $i-1]} { lappend bad $i } }
    return $bad
}
proc fam::stage_ok {ts1 rts1} { expr {abs($ts1/$rts1-1) <= $fam::stagetol} }
proc fam::energy_ok {es1 res1} { expr {$es1 <= $fam::energyratio*$res1} }
# hold-fix gate delay t (ps) in its class; "" when the cell has no class
proc fam::hold_ok {cell t} {
    if {![dict exists $fam::holdclass $cell]} { return "" }
    lassign [dict get $fam::holdclass $cell] lo hi
    expr {$t >= $lo && $t <= $hi}
}
proc fam::pexof {spec} {
    if {[regexp {^([^=]+)=(.+)$} $spec -> c p]} { return [list $c [file normalize $p]] }
    return [list $spec [char::pex $spec]]
}
# one deck: copies {name cell pex load}; returns dict name -> {dr df cin e}
proc fam::run {corner dir tag copies} {
    variable W
    lassign [spice::corner $corner] lib vdd temp
    set r [expr {$char::ds_slew*1e-9/0.6}]
    set t1 1e-9; set t2 [expr {$t1+$W}]; set tend [expr {$t2+$W}]
    set d "* family $tag $corner\n[spice::header $corner].option trtol=1 reltol=1e-4\n"
    set inc {}
    foreach c $copies {
        lassign $c k cell pex
        if {$pex ni $inc} {
            # a reduced copy of each netlist (parallel fingers merged, as the Liberty benches)
            lassign [char::reduce $pex $cell] text
            set rf $dir/[file tail [file dirname $pex]]_[file rootname [file tail $pex]]_$cell.spice
            char::writefile $rf $text
            append d ".include [file normalize $rf]\n"; lappend inc $pex
        }
    }
    set h [expr {$vdd/2.0}]
    set m ""
    foreach c $copies {
        lassign $c k cell pex load
        set pins [spice::pins $pex $cell]
        set map [dict create A in_$k Y out_$k VDD vd_$k VSS 0]
        append d "X$k [lmap p $pins { dict get $map $p }] $cell\n"
        append d "Vd_$k vd_$k 0 $vdd\n"
        append d "Vi_$k in_$k 0 PWL(0 0 $t1 0 [expr {$t1+$r}] $vdd $t2 $vdd [expr {$t2+$r}] 0)\n"
        append d "Cl_$k out_$k 0 ${load}p\n"
        foreach {e t} [list 1 $t1 2 $t2] {
            set dir_in [expr {$e == 1 ? "rise" : "fall"}]
            append m "meas tran d${e}_$k trig v(in_$k) val=$h $dir_in=1 targ v(out_$k) val=$h cross=[expr {$e}]\n"
            set a [expr {$t - 0.5e-9}]; set b [expr {$t + $W - 0.5e-9}]
            append m "meas tran q${e}_$k integ i(Vd_$k) from=$a to=$b\n"
            append m "meas tran qi${e}_$k integ i(Vi_$k) from=$a to=$b\n"
            append m "meas tran v${e}_$k find v(out_$k) at=[expr {$b-0.1e-9}]\n"
        }
    }
    append d ".tran 10p $tend 0 20p\n.control\nrun\n$m.endc\n.end\n"
    file mkdir $dir
    char::writefile $dir/$tag.sp $d
    set res [spice::run $dir $tag.sp]
    set out {}
    foreach c $copies {
        lassign $c k cell pex load
        foreach key [list d1_$k d2_$k q1_$k q2_$k qi1_$k v1_$k v2_$k] {
            if {![dict exists $res $key]} { error "$cell ($k): no measurement $key (see $dir/$tag.log)" }
        }
        # every output settled to its rail before the next edge
        set v1 [dict get $res v1_$k]; set v2 [dict get $res v2_$k]
        if {abs(abs($v1-$v2)-$vdd) > 0.05*$vdd} { error "$cell ($k): output not settled within [expr {$W*1e9}] ns" }
        set inv [expr {$v1 < $v2}]
        # d1: input rising. Output rise delay = d1 for a buffer, d2 for an inverter
        set d1 [expr {[dict get $res d1_$k]*1e12}]; set d2 [expr {[dict get $res d2_$k]*1e12}]
        if {$inv} { set dr $d2; set df $d1 } else { set dr $d1; set df $d2 }
        set qin [expr {abs([dict get $res qi1_$k])}]
        set e [expr {($vdd*(-[dict get $res q1_$k] - [dict get $res q2_$k]) + $qin*$vdd)/2.0*1e15}]
        dict set out $k [dict create dr $dr df $df cin [expr {$qin/$vdd*1e15}] e $e ein [expr {$qin*$vdd/2.0*1e15}]]
    }
    return $out
}
proc fam::kind {cell} {
    if {[string match dotaper_buf_hv_* $cell]} { return buf }
    if {[string match dotaper_dly_hv_* $cell] || [string match dotaper_dlygate_* $cell]} { return dly }
    return unit
}
proc fam::measure {corner outf specs} {
    variable load_dly
    set dir [file rootname $outf]_sim
    file delete -force $dir; file mkdir $dir
    # a later CELL=PEX replaces an earlier entry of the same cell
    set order {}
    foreach s $specs { lassign [pexof $s] cell pex; dict set order $cell $pex }
    set copies {}; set bufs {}; set i 0
    dict for {cell pex} $order {
        if {![file exists $pex]} { error "$cell: no netlist $pex" }
        if {[kind $cell] eq "buf"} { lappend bufs [list $cell $pex]; continue }
        lappend copies [list c$i $cell $pex $load_dly]; incr i
    }
    set data [dict create corner $corner slew $char::ds_slew cells {}]
    set r1 [run $corner $dir unit $copies]
    foreach c $copies {
        lassign $c k cell pex load
        dict set data cells $cell [dict create kind [kind $cell] cin [dict get $r1 $k cin] points [list [list $load [dict get $r1 $k]]]]
    }
    if {[llength $bufs]} {
        if {![dict exists $data cells dotaper_inv_hv_1]} { error "buffers need dotaper_inv_hv_1 (Cu) in the same run" }
        set cu [expr {[dict get $data cells dotaper_inv_hv_1 cin]*1e-3}]
        dict set data cu $cu
        set copies {}; set i 0
        foreach b $bufs {
            lassign $b cell pex
            set cmax [lindex [char::loads $cell] end]
            for {set k 2} {$cu*pow(2, $k/2.0) <= $cmax*(1+1e-9)} {incr k} {
                lappend copies [list b${i}_$k $cell $pex [format %.6g [expr {$cu*pow(2, $k/2.0)}]]]
            }
            incr i
        }
        set r2 [run $corner $dir buf $copies]
        set bp {}
        foreach c $copies {
            lassign $c k cell pex load
            dict lappend bp $cell [list $load [dict get $r2 $k]]
        }
        foreach b $bufs {
            set cell [lindex $b 0]
            set pts [dict get $bp $cell]
            dict set data cells $cell [dict create kind buf cin [dict get [lindex $pts 0 1] cin] points $pts]
        }
    }
    char::writefile $outf "$data\n"
}
proc fam::mean2 {p} { expr {([dict get $p dr]+[dict get $p df])/2.0} }
# least-squares slope and intercept of y over x
proc fam::fit {xs ys} {
    set n [llength $xs]
    set sx [tcl::mathop::+ {*}$xs]; set sy [tcl::mathop::+ {*}$ys]
    set sxx 0; set sxy 0
    foreach x $xs y $ys { set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set b [expr {($n*$sxy-$sx*$sy)/double($n*$sxx-$sx*$sx)}]
    return [list $b [expr {($sy-$b*$sx)/$n}]]
}
# delay family numbers: per stage count {t e cin}, slopes
proc fam::dlyfit {data} {
    set ns {}; set ts {}; set es {}
    foreach n {1 2 3 4} {
        set c dotaper_dly_hv_$n
        if {![dict exists $data cells $c]} { error "no $c in the measurement" }
        set p [lindex [dict get $data cells $c points] 0 1]
        lappend ns $n; lappend ts [mean2 $p]; lappend es [dict get $p e]
    }
    return [list $ns $ts $es [fit $ns $ts] [fit $ns $es]]
}
# partial (damage tests): a part whose cells were not measured is skipped instead of failed
proc fam::check {corner datf reff {partial 0}} {
    set data [char::readfile $datf]; set ref [char::readfile $reff]
    set fails 0
    set say {{ok msg} { upvar fails fails; if {$ok} { puts "PASS $msg" } else { puts "FAIL $msg"; incr fails } }}
    set have [dict keys [dict get $data cells]]
    set need {}
    foreach n {1 2 4 8 16} { lappend need dotaper_buf_hv_$n }
    foreach n {1 2 3 4} { lappend need dotaper_dly_hv_$n }
    lappend need dotaper_dlygate_hv_03 dotaper_dlygate_hv_06
    if {!$partial} { foreach c $need { if {$c ni $have} { apply $say 0 "family ($corner): $c not measured" } } }
    # --- buffers ---
    set cu [expr {[dict exists $data cu] ? [dict get $data cu] : 0}]
    set bufs [lsort -command {apply {{a b} { expr {[regsub {.*_} $a {}] - [regsub {.*_} $b {}]} }}} \
        [lmap c [dict keys [dict get $data cells]] { expr {[dict get $data cells $c kind] eq "buf" ? $c : [continue]} }]]
    set tab {}
    foreach b $bufs {
        foreach pt [dict get $data cells $b points] { lassign $pt l p; dict set tab $b [format %.6g $l] $p }
    }
    # pairs: buf_N, buf_2N at 8 N Cu: the larger at least 15 % faster (each output edge)
    foreach b $bufs {
        set n [regsub {.*_} $b {}]; set b2 dotaper_buf_hv_[expr {2*$n}]
        if {$b2 ni $bufs} continue
        set l [format %.6g [expr {$cu*pow(2, (2*(3+log($n)/log(2)))/2.0)}]]
        if {![dict exists $tab $b $l] || ![dict exists $tab $b2 $l]} { apply $say 0 "buffer pair $b/$b2 ($corner): no point at 8*$n*Cu = [format %.1f [expr {$l*1e3}]] fF"; continue }
        # judged on the mean of both edges (as the FO4 of docs/cells.md); the edges are shown
        set txt {}
        foreach k {dr df} e {rise fall} {
            set t1 [dict get $tab $b $l $k]; set t2 [dict get $tab $b2 $l $k]
            lappend txt [format "%s %.1f -> %.1f ps (%.1f %%)" $e $t1 $t2 [expr {100*(1.0 - $t2/$t1)}]]
        }
        set t1 [mean2 [dict get $tab $b $l]]; set t2 [mean2 [dict get $tab $b2 $l]]
        set g [expr {1.0 - $t2/$t1}]
        apply $say [fam::pair_ok $t1 $t2] [format "buffer pair (%s): %s >= [format %g [expr {100*$fam::pairgain}]] %% faster than %s at 8*%d*Cu = %.1f fF: mean %.1f -> %.1f ps (%.1f %%; %s)" $corner $b2 $b $n [expr {$l*1e3}] $t1 $t2 [expr {100*$g}] [join $txt {, }]]
    }
    # no buffer slower than a smaller one at any grid load from its FO4 load (4x its own Cin)
    # up to the smaller one's table limit (each output edge)
    foreach b $bufs {
        set fo4 [expr {4*[dict get $data cells $b cin]*1e-3}]
        set bad {}; set np 0
        foreach s $bufs {
            if {[regsub {.*_} $s {}] >= [regsub {.*_} $b {}]} continue
            dict for {l p} [dict get $tab $b] {
                if {$l < $fo4*(1-1e-9) || ![dict exists $tab $s $l]} continue
                incr np
                foreach k {dr df} {
                    if {![fam::notslower [dict get $p $k] [dict get $tab $s $l $k]]} { lappend bad [format "%s %s at %.1f fF: %.1f > %.1f ps" $s $k [expr {$l*1e3}] [dict get $p $k] [dict get $tab $s $l $k]] }
                }
            }
        }
        if {$b ne [lindex $bufs 0] && $np == 0} { apply $say 0 "buffer $b ($corner): no comparison point above its FO4 load"; continue }
        if {$b eq [lindex $bufs 0]} continue
        apply $say [expr {![llength $bad]}] "buffer $b ($corner): not slower than any smaller buffer from its FO4 load [format %.1f [expr {$fo4*1e3}]] fF ($np points)[expr {[llength $bad] ? ": slower than [join $bad {; }]" : ""}]"
    }
    # --- delay family ---
    foreach c [lsort [dict keys [dict get $data cells]]] {
        if {[dict get $data cells $c kind] ne "dly"} continue
        set cin [dict get $data cells $c cin]
        apply $say [fam::cin_ok $cin] [format "delay cell %s (%s): input capacitance %.2f fF <= %g fF" $c $corner $cin $fam::dlycin]
    }
    if {[llength [lsearch -all -inline $have dotaper_dly_hv_?]] == 4} {
    lassign [dlyfit $data] ns ts es ft fe
    set bad [lmap i [fam::notincreasing $ts] { string cat "dotaper_dly_hv_[expr {$i+1}] not slower than dotaper_dly_hv_$i" }]
    apply $say [expr {![llength $bad]}] "delay family ($corner): delay strictly increasing with stages: [join [lmap t $ts { format %.0f $t }] { < }] ps[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"
    lassign [dlyfit $ref] - rts res rft rfe
    set ts1 [lindex $ft 0]; set rts1 [lindex $rft 0]; set es1 [lindex $fe 0]; set res1 [lindex $rfe 0]
    if {$corner eq "typ"} {
        apply $say [fam::stage_ok $ts1 $rts1] [format "delay family (%s): delay per stage %.0f ps within [format %g [expr {100*$fam::stagetol}]] %% of the first release's %.0f ps (dotaper_dly_hv_1..4)" $corner $ts1 $rts1]
        apply $say [fam::energy_ok $es1 $res1] [format "delay family (%s): energy per edge per stage %.1f fJ <= half of the first release's %.1f fJ (dotaper_dly_hv_1..4)" $corner $es1 $res1]
    }
    }
    if {$corner eq "typ"} {
        # hold-fix classes
        dict for {c lohi} $fam::holdclass {
            if {![dict exists $data cells $c]} continue
            lassign $lohi lo hi
            set t [mean2 [lindex [dict get $data cells $c points] 0 1]]
            apply $say [fam::hold_ok $c $t] [format "hold-fix gate %s (%s): delay %.0f ps in its class %d-%d ps" $c $corner $t $lo $hi]
        }
    }
    return $fails
}
proc fam::report {outf typ slow rtyp rslow} {
    set D(typ) [char::readfile $typ]; set D(slow) [char::readfile $slow]
    set R(typ) [char::readfile $rtyp]; set R(slow) [char::readfile $rslow]
    set o "# Delay family and buffer taper\n\nGenerated by `make docs/family.md` (char/family.tcl, char/family.mk) from ngspice on the extracted\nnetlists; do not edit. Input: ideal ramp, [dict get $D(typ) slew] ns 20-80 %; delay 50 %-50 %, mean of the rising and\nfalling output. Energy per edge: the cell's supply energy (load included) plus the energy its\ninput charge costs the driver, mean of both edges. Cin: input charge of the rising edge / VDD.\nThe first release's delay cells (reference) are regenerated from tests/cases/family/ref_dly.txt.\n\n"
    append o "## Delay cells (load 8 fF)\n\n| cell | stages | Cin typ fF | delay typ ps | delay slow ps | energy/edge typ fJ | first release: Cin fF / delay typ ps / energy fJ |\n|---|---|---|---|---|---|---|\n"
    foreach c [lsort [dict keys [dict get $D(typ) cells]]] {
        if {[dict get $D(typ) cells $c kind] ne "dly"} continue
        set p [lindex [dict get $D(typ) cells $c points] 0 1]; set ps [lindex [dict get $D(slow) cells $c points] 0 1]
        set st [expr {[regexp {dly_hv_([0-9])$} $c -> n] ? $n : "-"}]
        set rf "-"
        if {[dict exists $R(typ) cells $c]} { set rp [lindex [dict get $R(typ) cells $c points] 0 1]; set rf [format "%.1f / %.0f / %.0f" [dict get $R(typ) cells $c cin] [mean2 $rp] [dict get $rp e]] }
        append o [format "| %s | %s | %.2f | %.0f | %.0f | %.0f | %s |\n" $c $st [dict get $D(typ) cells $c cin] [mean2 $p] [mean2 $ps] [dict get $p e] $rf]
    }
    append o "\n| corner | delay per stage ps | energy per edge per stage fJ | first release: delay / energy per stage |\n|---|---|---|---|\n"
    foreach k {typ slow} {
        lassign [dlyfit $D($k)] - - - ft fe; lassign [dlyfit $R($k)] - - - rft rfe
        append o [format "| %s | %.0f | %.1f | %.0f ps / %.1f fJ |\n" $k [lindex $ft 0] [lindex $fe 0] [lindex $rft 0] [lindex $rfe 0]]
    }
    append o "\nPer stage: least-squares slope over dotaper_dly_hv_1..4.\n\n## Buffers (delay ps, mean of both edges, at multiples of Cu = Cin(dotaper_inv_hv_1))\n\n"
    foreach k {typ slow} {
        set cu [dict get $D($k) cu]
        set bufs [lsort -command {apply {{a b} { expr {[regsub {.*_} $a {}] - [regsub {.*_} $b {}]} }}} [lmap c [dict keys [dict get $D($k) cells]] { expr {[dict get $D($k) cells $c kind] eq "buf" ? $c : [continue]} }]]
        set loads [lsort -real -unique [concat {*}[lmap b $bufs { lmap pt [dict get $D($k) cells $b points] { lindex $pt 0 } }]]]
        append o "$k (Cu = [format %.2f [expr {$cu*1e3}]] fF):\n\n| load / Cu |[join [lmap b $bufs { format " %s (Cin %.1f fF) " [regsub dotaper_ $b {}] [dict get $D($k) cells $b cin] }] |]|\n|---|[string repeat ---| [llength $bufs]]\n"
        foreach l $loads {
            append o [format "| %.1f |" [expr {$l/$cu}]]
            foreach b $bufs {
                set v ""
                foreach pt [dict get $D($k) cells $b points] { if {[lindex $pt 0] == $l} { set v [format %.0f [mean2 [lindex $pt 1]]] } }
                append o " $v |"
            }
            append o "\n"
        }
        append o "\n"
    }
    char::writefile $outf $o
}
if {[info exists ::gates_only]} return
set argv [lassign $argv mode]
if {[catch {
    switch $mode {
        measure { lassign $argv corner out; fam::measure $corner $out [lrange $argv 2 end] }
        check { lassign $argv corner dat ref p; if {[fam::check $corner $dat $ref [expr {$p eq "-partial"}]]} { exit 1 } }
        report { fam::report {*}$argv }
        default { char::die "usage: family.tcl measure|check|report ..." }
    }
} err]} { if {$err ne ""} { puts "FAIL family $mode: $err" } ; exit 1 }
