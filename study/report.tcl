# docs/study.md from build/study/{table,sweep}_{typ,slow}.txt (study/study.tcl run CORNER).
# usage: tclsh study/report.tcl OUT
set root [file dirname [file normalize [info script]]]/..
source $root/flow/spice.tcl
source $root/study/variants.tcl
proc fing {v} { return [join [lindex $v 1] ,] }
proc vget {name} { global variants; return [lsearch -inline -index 0 $variants $name] }
set fd [open $root/study/study.tcl]; set src [read $fd]; close $fd
# the study's settings as study/study.tcl sets them (read, not retyped; no figure typed by hand here)
foreach k {TMAX TOL STAGGER NDECAP DECAPCELL CIN CL BAND} {
    if {![regexp "variable $k (\\S+)" $src -> cfg($k)]} { error "study/study.tcl: no variable $k" }
}
if {![regexp {variable MODELS (\{.*?\}\})} $src -> cfg(MODELS)]} { error "study/study.tcl: no variable MODELS" }
if {![regexp {set per (\S+)} $src -> cfg(PER)]} { error "study/study.tcl: no edge window (set per)" }
set cfg(MODELS) [lindex $cfg(MODELS) 0]
set Lpkg [lindex [dict get $cfg(MODELS) package] 1]
proc ff {x} { return [format %g [expr {$x*1e15}]] }
proc pf {x} { return [format %g [expr {$x*1e12}]] }
proc nh {x} { return [format %g [expr {$x*1e9}]] }
set fd [open $root/build/cells/$cfg(DECAPCELL)/dc/decap_typ.txt]; regexp {C=([0-9.]+) fF} [read $fd] -> cdec; close $fd
set v1 [vget v1-tapered]; set v2 [vget v2-areacap]; set v3 [vget v3-staggered]; set v4 [vget v4-decap]
set f1 [expr {pow(double([lindex $v1 1 end])/[lindex $v1 1 0], 1.0/([llength [lindex $v1 1]]-1))}]
set o "# Supply-noise study: which chain disturbs the [lindex [spice::corner typ] 1] V supply least at equal delay\n\n"
append o "Generated into build/docs/study.md by make (study/study.tcl, study/report.tcl) and compared with this committed
copy by `make test` (tests/reports.sh); `make docs/study.md` copies it here; do not edit.\n\n"
append o "Case: Cin = [ff $cfg(CIN)] fF, CL = [pf $cfg(CL)] pF (to the chain's local VSS), input driven by a pre-driver on an ideal
supply. Every chain below is laid out from our cells, kit-DRC clean, netgen-LVS matched and
C-extracted (routing and the layout's own VDD-VSS capacitance included). The variants are designed by
`make study-design` (study/study.tcl design: every delay it compares is an extracted delay at typ under the
package supply) and committed as study/variants.tcl.

**Reference**: the least-area whole-finger chain meeting [format %.2f [expr {$cfg(TMAX)*1e9}]] ns: every
non-decreasing chain of 2 to 4 stages from 2 fingers is predicted with the picker's stage-delay table;
those predicted within its [format %g [expr {100*$cfg(BAND)}]] % band of the limit are laid out and extracted in order of row width until
one meets it. Result: **[fing $reference]** fingers, [format %.1f [expr {$reference_delay*1e12}]] ps. Its
delay is the one every variant must match within [expr {round(100*$cfg(TOL))}] % (checked by `make test`
on both corners and both supply models).

1. **v1-tapered** ([fing $v1]): one taper for all stages, stage i = [lindex $v1 1 0] f^i fingers (f = [format %.2f $f1]), one stage
   more than v2; f tuned by bisection on the extracted delay.
2. **v2-areacap** ([fing $v2]): design guideline 4, steps 4e-4i of ../shared/refs/000_ace8f31f0d59a62c.txt
   (`pick --amax`, eqs. 1 and 10) with the area cap tuned on the extracted delay: A_max =
   [format %.1f $area_cap] um2 (eq. 1 area). Fewer stages than v1, and its last stage drives a larger
   fan-out than the taper of the stages before it.
"
if {$area_cap_reference ne ""} {
    append o "   The cap of [format %.1f $area_cap_reference] um2 gives the reference chain itself ([fing $reference]); it is
   left out so that the four variants are different chains (that chain is v4's), and the next cap within
   [expr {round(100*$cfg(TOL))}] % of the delay is used.\n"
}
append o "3. **v3-staggered** ([fing $v3] + $cfg(STAGGER)): slew-limited by staggering the last stage: it is split in two halves,
   the second switched through a $cfg(STAGGER), so the output current rises in two steps; the one-taper
   chain before it (as v1) re-tuned on the extracted delay, which the stagger slows.
4. **v4-decap** ([fing $v4] + $cfg(NDECAP) x $cfg(DECAPCELL)): the reference chain with $cfg(NDECAP) decap cells
   ([format %.0f [expr {$cfg(NDECAP)*$cdec}]] fF together at typ) on its local rails, laid out in the same row.

`make test` checks that the four are different chains (stages and stagger; decap cells on the rails
do not make a different chain) and that v2 has fewer stages than v1 (`study.tcl distinct`; the damage
test tests/damage_study.sh makes v2 equal to v1 and must see it fail).

## Supply model

Series R and L in the supply and, separately, in the return, between the ideal source and the chain's
local rails (lumped: no distributed grid, no coupling between the two inductors):

| model | R ohm | L nH | meaning |
|---|---|---|---|
"
set meaning [dict create package "a bond wire (about 1 nH/mm: [nh $Lpkg] mm) and package trace per rail, mixed-signal die" \
    grid "a quieter on-chip grid: a few hundred um of wide upper metal to a well-decoupled pad"]
dict for {m rl} $cfg(MODELS) {
    append o "| $m | [lindex $rl 0] | [nh [lindex $rl 1]] | [expr {[dict exists $meaning $m] ? [dict get $meaning $m] : ""}] |\n"
}
append o "
Per edge: edge 1 = chain input falling, edge 2 = input rising. The chain's input is driven by a
pre-driver (dotaper_inv_hv_1, max(1, round(first stage / 3)) fingers, on the ideal supply) whose input
is a 0.1 ns ramp through 10 ohm starting at 0.5 ns (edge 1) and at 0.5 ns + [format %g [expr {$cfg(PER)*1e9}]] ns (edge 2); each edge's
window is the [format %g [expr {$cfg(PER)*1e9}]] ns from the start of its ramp (ngspice, gear integration, 5 ps largest step).
Delay: mean of the two edges' 50 %-50 % delays from the chain's input to its output. Peak IDD: current out of the ideal
VDD source; Q: charge drawn from it over the edge window; droop / overshoot: local VDD below /
above its nominal; ground bounce: largest |local VSS|; rail collapse: nominal minus the smallest
local VDD - local VSS, the supply the cells themselves see. Each corner is one ngspice session
(the reference, the four variants under both models, and the decap sweep below; gear integration
with trtol=1, so that the package model's ringing peaks are resolved). Independent check (issues 41
and 47, study/indep.tcl, code of its own): every R and L of the session's deck against this table;
every chain row under both models and every decap-sweep row re-simulated apart at both corners
(reltol 1e-4), every figure type within its tolerance of this page (delay 1 % or 0.2 ps, peak
IDD, Q and C 3 % or 0.02, rail voltages 10 % or 2 mV: the package model's ringing peaks move by a few %
with ngspice's time steps); areas against the GDS and LEF, the vs-ref columns against the figures.
"
proc rd {f} { set fd [open $f]; set r [split [string trim [read $fd]] \n]; close $fd; return $r }
set summary {}
foreach k {typ slow} {
    set f $root/build/study/table_$k.txt
    if {![file exists $f]} continue
    lassign [spice::corner $k] lib vdd temp
    set rows [rd $f]
    append o "\n## $k ($lib, $vdd V, $temp C)\n\n"
    append o "| chain | supply | stages (fingers) | area um2 | delay ps | vs ref | peak IDD mA e1/e2 | Q pC e1/e2 | droop mV e1/e2 | overshoot mV e1/e2 | gnd bounce mV e1/e2 | rail collapse mV e1/e2 | peak IDD vs ref | droop vs ref |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        lassign $r name m fi st nd area t i1 g1 q1 dr1 ov1 gb1 i2 g2 q2 dr2 ov2 gb2 rc1 rc2
        set ref [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows [lindex $reference 0]] $m]
        set dt [expr {100*($t-[lindex $ref 6])/[lindex $ref 6]}]
        set pi [expr {100*(max($i1,$i2)-max([lindex $ref 7],[lindex $ref 13]))/max([lindex $ref 7],[lindex $ref 13])}]
        set pd [expr {100*(max($dr1,$dr2)-max([lindex $ref 10],[lindex $ref 16]))/max([lindex $ref 10],[lindex $ref 16])}]
        if {$st ne ""} { append fi " + $st" }; if {$nd} { append fi " + $nd decap" }
        append o "| $name | $m | $fi | [format %.1f $area] | [format %.1f [expr {$t*1e12}]] | [format %+.1f $dt] % | [format %.2f [expr {$i1*1e3}]] / [format %.2f [expr {$i2*1e3}]] | [format %.2f [expr {$q1*1e12}]] / [format %.2f [expr {$q2*1e12}]] | [format %.0f [expr {$dr1*1e3}]] / [format %.0f [expr {$dr2*1e3}]] | [format %.0f [expr {$ov1*1e3}]] / [format %.0f [expr {$ov2*1e3}]] | [format %.0f [expr {$gb1*1e3}]] / [format %.0f [expr {$gb2*1e3}]] | [format %.0f [expr {$rc1*1e3}]] / [format %.0f [expr {$rc2*1e3}]] | [format %+.1f $pi] % | [format %+.1f $pd] % |\n"
        dict set summary $k $m $name [list [expr {max($i1,$i2)}] [expr {max($dr1,$dr2)}] [expr {max($rc1,$rc2)}] $area]
    }
    # decap sweep
    set f $root/build/study/sweep_$k.txt
    if {![file exists $f]} continue
    set sw [rd $f]
    set sweep($k) $sw
    # the decap cell's capacitance at this corner (flow/dccheck.tcl; issue 47: the slow sweep printed the typ value)
    set fd [open $root/build/cells/$cfg(DECAPCELL)/dc/decap_$k.txt]; regexp {C=([0-9.]+) fF} [read $fd] -> cdk; close $fd
    append o "\n### Decap sweep, $k, package supply\n\nThe reference chain ([fing $reference]) with k extracted $cfg(DECAPCELL) cells (m = k) lumped on its local rails:\n\n"
    append o "| decap cells | C pF | decap area um2 | delay ps | droop mV | rail collapse mV | gnd bounce mV | peak IDD mA |\n|---|---|---|---|---|---|---|---|\n"
    foreach r $sw {
        lassign $r n a t dr rc gb ip
        append o "| $n | [format %.3g [expr {$n*$cdk*1e-3}]] | [format %.0f $a] | [format %.1f [expr {$t*1e12}]] | [format %.0f [expr {$dr*1e3}]] | [format %.0f [expr {$rc*1e3}]] | [format %.0f [expr {$gb*1e3}]] | [format %.2f [expr {$ip*1e3}]] |\n"
    }
    # where decap starts to help: the smallest k from which the metric stays below its k = 0 value
    foreach {col what} {3 droop 4 "rail collapse"} {
        set base [lindex $sw 0 $col]; set from ""; set worst 0; set wk 0; set prev ""; set before ""
        foreach r $sw {
            set x [lindex $r $col]
            if {$x > $worst} { set worst $x; set wk [lindex $r 0] }
            if {$x < $base} { if {$from eq ""} { set from [lindex $r 0]; set before $prev } } else { set from "" }
            set prev [lindex $r 0]
        }
        if {$from eq "0"} { set from "" }
        set s "- $what: [format %.0f [expr {$base*1e3}]] mV without decap"
        if {$wk ne "0"} { append s "; worst [format %.0f [expr {$worst*1e3}]] mV with $wk cells ([format %.3g [expr {$wk*$cdk*1e-3}]] pF), i.e. a small decap makes it worse" }
        if {$from eq ""} { append s "; no swept size (up to [lindex $sw end 0] cells) brings it below the no-decap value" } else {
            append s "; it stays below the no-decap value from $from cells on ([format %.3g [expr {$from*$cdk*1e-3}]] pF, [format %.0f [expr {$from*[lindex $sw 1 1]/max(1,[lindex $sw 1 0])}]] um2 of decap cells, [format %.0f [expr {$from*[lindex $sw 1 1]/max(1,[lindex $sw 1 0])/[lindex [dict get $summary $k package [lindex $reference 0]] 3]}]] x the chain's area; the next smaller swept size, $before cells, is not below it)"
        }
        append o "$s.\n"
    }
}
# reading, from the typ table
append o "\n## Reading (typ)\n\n"
foreach m {package grid} {
    set d [dict get $summary typ $m]
    set byI [lsort -real -index 1 [lmap n [dict keys $d] {list $n [lindex [dict get $d $n] 0]}]]
    set byD [lsort -real -index 1 [lmap n [dict keys $d] {list $n [lindex [dict get $d $n] 1]}]]
    set byR [lsort -real -index 1 [lmap n [dict keys $d] {list $n [lindex [dict get $d $n] 2]}]]
    append o "- $m supply: peak IDD lowest to highest: [join [lmap x $byI {format "%s %.2f mA" {*}[list [lindex $x 0] [expr {1e3*[lindex $x 1]}]]}] {, }].
  Droop: [join [lmap x $byD {format "%s %.0f mV" {*}[list [lindex $x 0] [expr {1e3*[lindex $x 1]}]]}] {, }].
  Rail collapse: [join [lmap x $byR {format "%s %.0f mV" {*}[list [lindex $x 0] [expr {1e3*[lindex $x 1]}]]}] {, }].\n"
}
set d [dict get $summary typ package]
set lowI [lindex [lsort -real -index 1 [lmap n [dict keys $d] {list $n [lindex [dict get $d $n] 0]}]] 0 0]
set lowD [lindex [lsort -real -index 1 [lmap n [dict keys $d] {list $n [lindex [dict get $d $n] 1]}]] 0 0]
if {$lowI ne $lowD} {
    append o "- Under the package supply the lowest peak current ($lowI) does not give the lowest droop ($lowD):
  over [nh $Lpkg] nH the droop follows L di/dt more than the peak current. This is consistent with the chains
  whose last stage is driven by a slow edge (the two-stage chains: [join [lsort -unique [lmap v [concat [list $reference] $variants] {expr {[llength [lindex $v 1]] == 2 ? [lindex $v 1 0] : [continue]}}]] { or }] fingers drive the whole last
  stage) drawing their current more slowly; we did not measure di/dt itself.\n"
}
append o "- Plot of IDD(t) and local VDD(t) of the four variants at typ, package supply, on the edge that
  charges CL: build/study/idd_vdd_typ.png (`make build/study/idd_vdd_typ.png`).\n"
# v4's decap cells in the typ sweep against no decap (droop, rail collapse), as measured
set v4txt "v4's $cfg(NDECAP) cells are not in the sweep"
if {[info exists sweep(typ)]} {
    set r0 [lsearch -inline -index 0 $sweep(typ) 0]; set r4 [lsearch -inline -index 0 $sweep(typ) $cfg(NDECAP)]
    if {$r0 ne "" && $r4 ne ""} {
        set worse {}
        foreach {col what} {3 droop 4 "rail collapse"} { if {[lindex $r4 $col] > [lindex $r0 $col]} { lappend worse $what } }
        set v4txt "with v4's $cfg(NDECAP) cells (typ) the droop is [format %.0f [expr {1e3*[lindex $r4 3]}]] mV and the rail collapse [format %.0f [expr {1e3*[lindex $r4 4]}]] mV, against [format %.0f [expr {1e3*[lindex $r0 3]}]] and [format %.0f [expr {1e3*[lindex $r0 4]}]] mV without decap ([expr {[llength $worse] ? "worse: [join $worse { and }]" : "neither worse"}])"
    }
}
append o "- Peak current follows the size of the final stage: the planted check of `make test` doubles the
  reference's final stage and must see the peak IDD rise.
- Decap cells sit between the local VDD and VSS: they can only hold the difference of the two rails
  (rail collapse), not each rail against the ideal ground. The sweep lines above state what they do
  here: $v4txt;
  the size from which decap helps is given there with its area against the chain's. We have not isolated why a small
  decap hurts; a resonance of the rail capacitance with the [nh $Lpkg] nH bond wires, rung harder by the added
  capacitance, is the likely cause. Decoupling that matters for a [pf $cfg(CL)] pF load behind a bond wire is
  nF-scale (MIM or off-chip), not standard cells. On the quiet grid model decap changes nothing
  measurable.
"
set fd [open [lindex $argv 0] w]; puts -nonewline $fd $o; close $fd
