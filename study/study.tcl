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
    variable TMAX 1.2e-9          ;# variant 1: the picker's least-area chain meeting this at typ
    variable TOL 0.02             ;# equal-delay tolerance
    variable STAGGER dotaper_buf_hv_4
    variable NDECAP 4
    # supply models: name -> {R ohm, L henry} in series, in the supply and in the return
    variable MODELS {package {0.5 2e-9} grid {2.0 20e-12}}
    variable dir
}
set study::dir $root/build/study
file mkdir $study::dir

# lay out one variant; returns the directory of its extracted netlist
proc study::build {v} {
    global root
    lassign $v name fingers stagger ndecap
    set cname [string map {- _} $name]_[join $fingers _][expr {$stagger ne "" ? "_$stagger" : ""}][expr {$ndecap ? "_d$ndecap" : ""}]
    set d $root/build/study/layout/$cname
    set err [verify::layout $root $cname $fingers $d $stagger $ndecap]
    if {$err ne ""} { puts stderr "study: $name: $err"; exit 1 }
    return [list $d $cname]
}
# one ngspice session: every variant under every supply model; returns a dict
proc study::bench {variants corner models tag {wave 0}} {
    global root
    lassign [spice::corner $corner] lib vdd temp
    set unit $root/build/cells/dotaper_inv_hv_1/pex.spice
    set p [spice::pins $unit dotaper_inv_hv_1]
    set deck "* study $tag $corner\n[spice::header $corner].include $unit\n"
    set per 10e-9
    set body ""; set meas ""; set inc {}
    set h [expr {$vdd/2.0}]
    foreach v $variants {
        lassign $v name fingers stagger ndecap
        lassign [study::build $v] d cname
        if {$cname ni $inc} { append deck ".include $d/${cname}_pex.spice\n"; lappend inc $cname }
        set N [llength $fingers]
        set pre [expr {max(1, round([lindex $fingers 0]/3.0))}]
        foreach {m rl} $models {
            lassign $rl R L
            set t ${name}_$m
            set t [string map {- _} $t]
            # ideal supply -> R-L -> local rails; pre-driver on the ideal supply
            append body "VS_$t vs_$t 0 $vdd\nRS_$t vs_$t ls_$t $R\nLS_$t ls_$t vddl_$t $L\n"
            append body "RG_$t vssl_$t lg_$t $R\nLG_$t lg_$t gnd_$t $L\nVG_$t gnd_$t 0 0\n"
            set q {}; foreach k $p { lappend q [dict get [dict create A src Y in_$t VDD vdi VSS 0] $k] }
            append body "XP_$t $q dotaper_inv_hv_1 m=$pre\n"
            append body "XC_$t [string map [list IN in_$t OUT out_$t VDD vddl_$t VSS vssl_$t] [spice::pins $d/${cname}_pex.spice $cname]] $cname\n"
            append body "CL_$t out_$t vssl_$t $study::CL\n"
            set e1 [expr {$N % 2 ? "fall" : "rise"}]; set e2 [expr {$N % 2 ? "rise" : "fall"}]
            # edge 1: input falls at 1 ns; edge 2: input rises at 1 ns + per
            set w1 "from=0.9n to=[expr {0.9e-9+$per}]"; set w2 "from=[expr {0.9e-9+$per}] to=[expr {0.9e-9+2*$per}]"
            append meas ".meas tran d1_$t trig v(in_$t) val=$h fall=1 targ v(out_$t) val=$h $e2=1\n"
            append meas ".meas tran d2_$t trig v(in_$t) val=$h rise=1 targ v(out_$t) val=$h $e1=1\n"
            foreach e {1 2} w [list $w1 $w2] {
                append meas ".meas tran ipk${e}_$t max par('-i(vs_$t)') $w\n"
                append meas ".meas tran ign${e}_$t max par('i(vg_$t)') $w\n"
                append meas ".meas tran q${e}_$t integ par('-i(vs_$t)') $w\n"
                append meas ".meas tran vmin${e}_$t min v(vddl_$t) $w\n.meas tran vmax${e}_$t max v(vddl_$t) $w\n"
                append meas ".meas tran gmax${e}_$t max v(vssl_$t) $w\n.meas tran gmin${e}_$t min v(vssl_$t) $w\n"
            }
        }
    }
    append deck "VDI vdi 0 $vdd\nVIN src 0 PWL(0 0 0.5n 0 0.6n $vdd [expr {0.5e-9+$per}] $vdd [expr {0.6e-9+$per}] 0)\n"
    append deck $body ".tran 5p [expr {1e-9+2*$per}]\n" $meas
    if {$wave} {
        set sig {}
        foreach v $variants { set t [string map {- _} [lindex $v 0]]_package; lappend sig "i(vs_$t)" "v(vddl_$t)" }
        append deck ".control\nrun\nwrdata $study::dir/wave_$corner.txt [join $sig { }]\n.endc\n"
    }
    append deck ".end\n"
    set fd [open $study::dir/$tag.sp w]; puts $fd $deck; close $fd
    return [spice::run $study::dir $tag.sp]
}
proc study::get {r k} {
    set k [string tolower $k]
    if {![dict exists $r $k]} { puts stderr "study: no result $k"; exit 1 }
    return [dict get $r $k]
}
proc study::delay {r t} { return [expr {([study::get $r d1_$t]+[study::get $r d2_$t])/2.0}] }

proc study::design {} {
    set pk [dict create package [dict get $study::MODELS package]]
    # 1: the picker's tapered chain (least area meeting TMAX)
    set d1 [pick::run $study::CIN $study::CL delay $study::TMAX typ]
    set v1 [list v1-tapered [dict get $d1 fingers] "" 0]
    set T [study::delay [study::bench [list $v1] typ $pk ref] v1_tapered_package]
    puts "study: v1 [dict get $d1 fingers] extracted $T s"
    # 2: area-capped chain (steps 4e-4i); the cap found by bisection on the extracted delay
    set A1 [dict get $d1 area]
    set lo [expr {0.2*$A1}]; set hi [expr {5.0*$A1}]
    set v2 ""
    for {set i 0} {$i < 12} {incr i} {
        set cap [expr {sqrt($lo*$hi)}]
        set d2 [pick::run $study::CIN $study::CL area $cap typ]
        set v [list v2-areacap [dict get $d2 fingers] "" 0]
        set t [study::delay [study::bench [list $v] typ $pk try] v2_areacap_package]
        puts "study: v2 cap [format %.3g $cap] [dict get $d2 fingers] $t"
        # the smallest cap whose chain is within the tolerance of the reference delay
        if {$t > $T*(1+$study::TOL)} { set lo $cap } else { set hi $cap; if {abs($t-$T)/$T <= $study::TOL} { set v2 $v } }
        if {$hi/$lo < 1.02} break
    }
    if {$v2 eq ""} {
        # the delay jumps with N at the cap where eq. (10) adds a stage: take the
        # smallest cap on the fast side of the jump, and check it
        set d2 [pick::run $study::CIN $study::CL area $hi typ]
        set v [list v2-areacap [dict get $d2 fingers] "" 0]
        set t [study::delay [study::bench [list $v] typ $pk try] v2_areacap_package]
        puts "study: v2 cap [format %.3g $hi] [dict get $d2 fingers] $t"
        if {abs($t-$T)/$T <= $study::TOL} { set v2 $v }
    }
    if {$v2 eq ""} { puts stderr "study: no area cap gives the reference delay within [expr {100*$study::TOL}] %"; exit 1 }
    # 3: last stage split, second half switched through STAGGER; base chain faster by the stagger
    set v3 ""; set tm $study::TMAX
    for {set i 0} {$i < 8} {incr i} {
        if {[catch {pick::run $study::CIN $study::CL delay $tm typ} d3]} { break }
        set v [list v3-staggered [dict get $d3 fingers] $study::STAGGER 0]
        set t [study::delay [study::bench [list $v] typ $pk try] v3_staggered_package]
        puts "study: v3 tmax [format %.3g $tm] [dict get $d3 fingers] $t"
        if {abs($t-$T)/$T <= $study::TOL} { set v3 $v; break }
        set tm [expr {$tm - ($t-$T)}]
    }
    if {$v3 eq ""} { puts stderr "study: no staggered chain within the tolerance"; exit 1 }
    # 4: the tapered chain with decap cells beside it
    set v4 [list v4-decap [dict get $d1 fingers] "" $study::NDECAP]
    set fd [open $study::dir/variants.tcl w]
    puts $fd "# committed copy: study/variants.tcl (make study-update)"
    puts $fd "# generated by study/study.tcl design: name fingers stagger-cell decap-cells"
    puts $fd "set variants [list [list $v1 $v2 $v3 $v4]]\nset reference_delay $T"
    close $fd
}
proc study::run {corner} {
    source $study::vfile
    set r [study::bench $variants $corner $study::MODELS table_$corner [expr {$corner eq "typ"}]]
    set fd [open $study::dir/table_$corner.txt w]
    foreach v $variants {
        lassign $v name fingers stagger ndecap
        set fd2 [open [lindex [study::build $v] 0]/layout.log]; set lg [read $fd2]; close $fd2
        regexp {area ([0-9.]+) um2} $lg -> area
        foreach {m rl} $study::MODELS {
            set t [string map {- _} ${name}_$m]
            lassign [spice::corner $corner] lib vdd
            set row [list $name $m [join $fingers ,] $stagger $ndecap $area [study::delay $r $t]]
            foreach e {1 2} {
                lappend row [study::get $r ipk${e}_$t] [study::get $r ign${e}_$t] [study::get $r q${e}_$t] \
                    [expr {$vdd-[study::get $r vmin${e}_$t]}] [expr {[study::get $r vmax${e}_$t]-$vdd}] \
                    [expr {max([study::get $r gmax${e}_$t], -[study::get $r gmin${e}_$t])}]
            }
            puts $fd $row
        }
    }
    close $fd
}
# planted check: the reference chain with its last stage doubled must draw more peak current
proc study::plant {} {
    source $study::vfile
    set v1 [lindex $variants 0]
    lassign $v1 name fingers
    set pf [lreplace $fingers end end [expr {2*[lindex $fingers end]}]]
    set vp [list planted-wide $pf "" 0]
    set m [dict create grid [dict get $study::MODELS grid]]
    set r [study::bench [list $v1 $vp] typ $m plant]
    set a [study::get $r ipk1_[string map {- _} $name]_grid]; set b [study::get $r ipk1_planted_wide_grid]
    if {$b > $a*1.05} { puts "PASS study: planted wide last stage ([join $pf ,]) raises peak IDD [format %.2f [expr {$a*1e3}]] -> [format %.2f [expr {$b*1e3}]] mA"; return 0 }
    puts "FAIL study: planted wide last stage did not raise the peak IDD ([format %.2f [expr {$a*1e3}]] -> [format %.2f [expr {$b*1e3}]] mA)"; return 1
}
# equal-delay check on a table: every variant within TOL of v1 under the same supply
proc study::eqcheck {corner} {
    set fd [open $study::dir/table_$corner.txt]; set rows [split [string trim [read $fd]] \n]; close $fd
    set bad {}
    foreach r $rows {
        lassign $r name m - - - - t
        set ref [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows v1-tapered] $m] 6]
        set e [expr {($t-$ref)/$ref}]
        if {abs($e) > $study::TOL} { lappend bad "$name/$m [format %+.1f [expr {100*$e}]] %" }
    }
    if {[llength $bad]} { puts "FAIL study $corner: delays not equal within [expr {100*$study::TOL}] %: [join $bad {, }]"; return 1 }
    puts "PASS study $corner: all variants within [expr {100*$study::TOL}] % of v1-tapered under each supply model"
    return 0
}
set study::vfile [expr {[info exists env(VARIANTS)] ? $env(VARIANTS) : "$root/study/variants.tcl"}]
switch -- [lindex $argv 0] {
    design { study::design }
    run { study::run [lindex $argv 1] }
    plant { exit [study::plant] }
    layouts { source $study::vfile; foreach v $variants { study::build $v }; puts "study: [llength $variants] variants laid out, DRC clean, LVS matched, extracted" }
    eqcheck { exit [study::eqcheck [lindex $argv 1]] }
    default { puts stderr "usage: study.tcl design|run CORNER|plant|eqcheck CORNER"; exit 2 }
}
