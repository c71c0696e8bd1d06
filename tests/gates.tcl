# Boundary cases of every Tcl gate (issue 22): each check's comparison is a procedure of the
# check's own script (sourced here with ::gates_only set, which stops the script after its
# procedures), called with numbers just past its limit on each side (must fail) and just
# inside (must pass). No simulation, no deck run.
#   tclsh tests/gates.tcl      one line per case:
#       PASS [limit <fault>] <gate>: <case> -> <verdict> as expected   (FAIL ... when not)
#   exit 1 if any case got the wrong verdict.
# The limits placed here are the stated ones (README, docs, the scripts' headers): a limit
# loosened or tightened in a script moves its boundary and fails a case here.
# eps: the distance from the limit, relative to the tolerance (1e-3 of it).
set root [file normalize [file dirname [info script]]/..]
set eps 1e-3
set ncase 0; set nfail 0; set gates {}
# fault ids of spec/brief.tsv a gate's cases carry; an id not in the brief is an error here
set briefs {}
foreach f [list $root/spec/brief.tsv] {
    if {[file readable $f]} {
        set fd [open $f]
        foreach l [split [read $fd] \n] { set t [split $l \t]; if {[lindex $t 0] eq "fault"} { lappend briefs [lindex $t 1] } }
        close $fd
        break
    }
}
# a child interpreter holding the procedures of SCRIPT (and of the scripts it needs first)
proc gate_interp {args} {
    global root
    set i [interp create]
    $i eval [list set ::gates_only 1]
    $i eval [list set ::argv {}]
    $i eval [list set ::argv0 [info script]]
    foreach s $args { $i eval [list source $root/$s] }
    return $i
}
# one case: tag (fault id or ""), gate, what the case is, verdict got (1 pass / 0 fail), expected
proc case {tag gate what got want} {
    global ncase nfail gates briefs
    incr ncase
    if {$gate ni $gates} { lappend gates $gate }
    set v [expr {$got ? "pass" : "fail"}]
    set t [expr {$tag eq "" ? "" : "\[limit $tag\] "}]
    if {$tag ne "" && [llength $briefs] && $tag ni $briefs} {
        incr nfail; puts "FAIL ${t}$gate: $what -> fault id '$tag' not in spec/brief.tsv"; return
    }
    if {!!$got == !!$want} { puts "PASS ${t}$gate: $what -> $v as expected" } \
    else { incr nfail; puts "FAIL ${t}$gate: $what -> $v, expected [expr {$want ? "pass" : "fail"}]" }
}
# a two-sided relative tolerance tol around ref: ok is a command prefix called with the
# measured value, returning 1 (within) or 0; the four cases of "on each side"
proc twosided {tag gate tol ref unit ok} {
    global eps
    foreach s {1 -1} { foreach d {1 -1} {
        set x [expr {$ref*(1 + $s*$tol*(1 + $d*$eps))}]
        set pct [format %+.4f [expr {100*$s*$tol*(1 + $d*$eps)}]]
        case $tag $gate "[format %.8g $x] $unit vs [format %g $ref] $unit ($pct %, limit [format %g [expr {100*$tol}]] %)" [{*}$ok $x] [expr {$d < 0}]
    } }
}
# a one-sided limit: values just above and just below lim (relative eps of the limit itself,
# eps x rel), want_above / want_below the verdicts expected there
proc onesided {tag gate lim rel unit ok want_above want_below {what ""}} {
    global eps
    foreach d {1 -1} w [list $want_above $want_below] {
        set x [expr {$lim*(1 + $d*$rel*$eps)}]
        case $tag $gate "$what[format %.15g $x] $unit ([expr {$d > 0 ? "just above" : "just below"}] the limit [format %g $lim] $unit)" [{*}$ok $x] $w
    }
}

# ---- char/resim.tcl: Liberty vs re-simulation, delay 5 %, transition, input cap, internal
# energy and leakage 10 % (leakage not compared below 0.01 pW on both sides) ----
set R [gate_interp char/resim.tcl]
set stated {cell_rise 0.05 cell_fall 0.05 rise_transition 0.10 fall_transition 0.10 cin 0.10 energy 0.10}
set rtag {cell_rise liberty_delay_halved cell_fall liberty_delay_halved rise_transition liberty_transition_doubled
    fall_transition liberty_transition_doubled cin liberty_cap_changed energy liberty_power_doubled}
set runit {cell_rise ns cell_fall ns rise_transition ns fall_transition ns cin pF energy pJ}
foreach {k tol} $stated {
    set ref [expr {$k eq "cin" ? 0.0123 : ($k eq "energy" ? 0.456 : 0.321)}]
    twosided [dict get $rtag $k] "resim $k" $tol $ref [dict get $runit $k] \
        [list apply {{R k ref x} { expr {[lindex [$R eval [list resim::cmpkind $k $x $ref]] 1] eq ""} }} $R $k $ref]
}
# fast corner, rise and fall tables swapped: the Liberty rise is the simulated fall; caught
# when they differ by more than the 5 % delay limit (the same comparison at every corner)
foreach d {1 -1} {
    set sf 0.200; set sr [expr {$sf/(1 - 0.05*(1 + $d*$eps))}]
    case liberty_fast_swap "resim cell_rise (fast corner, rise/fall swapped)" \
        "Liberty cell_rise = simulated cell_fall [format %g $sf] ns, simulated cell_rise [format %.8g $sr] ns" \
        [expr {[lindex [$R eval [list resim::cmpkind cell_rise $sf $sr]] 1] eq ""}] [expr {$d < 0}]
}
twosided "" "resim leakage" 0.10 42.0 pW [list apply {{R ref x} { expr {[lindex [$R eval [list resim::leakcmp leak $x $ref]] 1] eq ""} }} $R 42.0]
# the leakage floor: both below 0.01 pW is not compared; one just above it is (and fails here)
onesided "" "resim leakage floor" 0.01 1 pW [list apply {{R x} { expr {[lindex [$R eval [list resim::leakcmp leak $x 0.001]] 1] eq ""} }} $R] 0 1 "simulated 0.001 pW, Liberty "
interp delete $R

# ---- char/seqresim.tcl: the Liberty constraint within m = max(25 ps, 10 % of |value|) of the
# criterion's threshold: passes re-simulated at value + m, fails at value - m. The criterion
# here: a setup-like check passing at times >= thr ----
set S [gate_interp char/seqresim.tcl]
proc seqcase {S thr v want what} {
    set m [$S eval [list seqresim::margin $v]]
    set pp [expr {$v + $m >= $thr}]; set pf [expr {$v - $m >= $thr}]
    case "" "seqresim margin" "threshold [format %g $thr] ns, Liberty [format %.8g $v] ns ($what)" [expr {[$S eval [list seqresim::judge c $v $pp $pf]] eq ""}] $want
}
foreach d {1 -1} {
    # 10 % branch (thr 0.5 ns): too small at v = thr/1.1, too large at v = thr/0.9
    seqcase $S 0.5 [expr {0.5/1.1*(1 + $d*$eps*0.1)}] [expr {$d > 0}] "[expr {$d > 0 ? "just above" : "just below"}] thr/1.1, 10 % margin"
    seqcase $S 0.5 [expr {0.5/0.9*(1 + $d*$eps*0.1)}] [expr {$d < 0}] "[expr {$d > 0 ? "just above" : "just below"}] thr/0.9, 10 % margin"
    # 25 ps branch (thr 0.1 ns): too small at v = thr - 25 ps, too large at v = thr + 25 ps
    seqcase $S 0.1 [expr {0.075 + $d*$eps*0.025}] [expr {$d > 0}] "[expr {$d > 0 ? "just above" : "just below"}] thr - 25 ps"
    seqcase $S 0.1 [expr {0.125 + $d*$eps*0.025}] [expr {$d < 0}] "[expr {$d > 0 ? "just above" : "just below"}] thr + 25 ps"
}
interp delete $S

# ---- picker/verify.tcl: the proof of a picked chain ----
set P [gate_interp picker/pick.tcl picker/verify.tcl]
set T 1.0e-9; set A 3e-10; set C 16e-15
# prediction band 5 %, both sides
twosided picker_case_edited "picker band" 0.05 $T s [list apply {{P T A C x} { expr {![llength [$P eval [list verify::judge $T $x area $A $A $C $C]]]} }} $P $T $A $C]
# extracted delay above T_max x (1 + band)
onesided picker_case_edited "picker T_max" [expr {$T*1.05}] 1 s [list apply {{P T A C x} { expr {![llength [$P eval [list verify::judge $x $x delay $T $A $C $C]]]} }} $P $T $A $C] 0 1 "T_max 1 ns, extracted "
# eq. (1) area above A_max (float tolerance 1e-9)
onesided picker_case_edited "picker A_max" [expr {$A*(1+1e-9)}] 1e-9 m2 [list apply {{P T A C x} { expr {![llength [$P eval [list verify::judge $T $T area $A $x $C $C]]]} }} $P $T $A $C] 0 1 "A_max 300 um2, area "
# extracted Cin within 10 % of the request, both sides
twosided picker_case_edited "picker Cin" 0.10 $C F [list apply {{P T A C x} { expr {![llength [$P eval [list verify::judge $T $T area $A $A $C $x]]]} }} $P $T $A $C]
# the picker itself (pick::first, committed fits): a Cin below the smallest drawable first
# stage (one finger of WNMIN) is drawn within 10 % or refused (exit 2)
foreach k {typ slow} {
    set cmin [$P eval [list apply {{k} { pick::cin_of [pick::load_fit $k] [list 0 1 $pick::WNMIN 0] }} $k]]
    foreach d {1 -1} {
        set cin [expr {$cmin/(1 + 0.10*(1 + $d*$eps))}]
        set got [expr {![catch {$P eval [list apply {{k cin} { pick::first [pick::load_fit $k] $cin }} $k $cin]}]}]
        case "" "picker Cin drawable" "$k: Cin [format %.6g [expr {$cin*1e15}]] fF, smallest first stage [format %.6g [expr {$cmin*1e15}]] fF ([format %.4f [expr {100*0.10*(1 + $d*$eps)}]] % above, limit 10 %)" $got [expr {$d < 0}]
    }
}
interp delete $P

# ---- flow/clkbal.tcl: |tpLH - tpHL| / mean within the cell's stated limit (cells/*/*.clk) ----
set K [gate_interp flow/clkbal.tcl]
set lims {}
foreach f [lsort [glob $root/cells/*/*.clk]] { set fd [open $f]; dict lappend lims [string trim [read $fd]] [file rootname [file tail $f]]; close $fd }
dict for {L cs} $lims {
    foreach s {1 -1} { foreach d {1 -1} {
        set b [expr {$L*(1 + $d*$eps)}]
        set x [expr {100.0*(200+$b)/(200-$b)}]
        lassign [expr {$s > 0 ? [list $x 100.0] : [list 100.0 $x]}] lh hl
        case "" "clkbal" "limit $L % ([llength $cs] cells): tpLH [format %.6f $lh] ps, tpHL [format %.6f $hl] ps" \
            [$K eval [list clkbal::ok [$K eval [list clkbal::balance $lh $hl]] $L]] [expr {$d < 0}]
    } }
}
if {[dict keys $lims] ne {5}} { case "" "clkbal" "stated limit 5 % in every .clk ([dict keys $lims])" 0 1 }
interp delete $K

# ---- char/family.tcl: buffer pairs 15 %, no buffer slower, delay cells Cin 10 fF, delay
# strictly increasing, per stage within 10 % of the first release, energy <= half, hold-fix classes ----
set F [gate_interp char/family.tcl]
onesided "" "family buffer pair" 0.15 1 "of buf_N's delay" [list apply {{F g} { $F eval [list fam::pair_ok 100.0 [expr {100.0*(1-$g)}]] }} $F] 1 0 "buf_2N faster than buf_N by "
foreach {t want} [list 100.0 1 [expr {100.0*(1+1e-9)}] 0 [expr {100.0*(1-1e-9)}] 1] {
    case "" "family monotonic" "buffer [format %.12g $t] ps vs a smaller one's 100 ps" [$F eval [list fam::notslower $t 100.0]] $want
}
onesided "" "family delay-cell Cin" 10.0 1 fF [list apply {{F x} { $F eval [list fam::cin_ok $x] }} $F] 0 1
foreach {ts want} [list {100 200 300 400} 1 {100 200 200 400} 0 [list 100 200 [expr {200*(1+1e-9)}] 400] 1 {100 200 300 299.9999} 0] {
    case "" "family delay increasing" "dly_hv_1..4 [join $ts { < }] ps" [expr {![llength [$F eval [list fam::notincreasing $ts]]]}] $want
}
twosided "" "family delay per stage" 0.10 80.0 ps [list apply {{F x} { $F eval [list fam::stage_ok $x 80.0] }} $F]
onesided "" "family energy per stage" 0.5 1 "x the first release's" [list apply {{F x} { $F eval [list fam::energy_ok [expr {$x*30.0}] 30.0] }} $F] 0 1
foreach {c lo hi} {dotaper_dlygate_hv_03 250 350 dotaper_dlygate_hv_06 500 700} {
    foreach lim [list $lo $hi] in {1 0} {
        foreach d {1 -1} {
            set t [expr {$lim*(1 + $d*$eps*0.01)}]
            set want [expr {$in ? $d > 0 : $d < 0}]
            case "" "family hold-fix class" "$c [format %.6g $t] ps (class $lo-$hi ps)" [$F eval [list fam::hold_ok $c $t]] $want
        }
        case "" "family hold-fix class" "$c $lim ps (on the class bound)" [$F eval [list fam::hold_ok $c $lim]] 1
    }
}
interp delete $F

# ---- char/codemap.tcl: Verilog vs ngspice 5 % per code and edge, neighbouring codes >= 12 %
# of the longer apart, glitch on a code change within 10 % of VDD ----
set M [gate_interp char/codemap.tcl]
twosided dlyprog_select_swap "codemap 5 %" 0.05 1.234 ns [list apply {{M x} { lindex [$M eval [list cm::codeerr $x 1.234]] 1 }} $M]
onesided dlyprog_select_swap "codemap step 12 %" 0.12 1 "of the longer" [list apply {{M s} { lindex [$M eval [list cm::codesep [expr {2.0*(1-$s)}] 2.0]] 1 }} $M] 1 0 "neighbours apart by "
foreach vdd {3.3 3.0} {
    onesided "" "codemap glitch" [expr {0.1*$vdd}] 1 V [list apply {{M vdd x} { $M eval [list cm::glitch_ok $x $vdd] }} $M $vdd] 0 1 "VDD $vdd V, Y off its rail by "
}
interp delete $M

# ---- study/study.tcl: variants within 2 % of the reference's delay; the planted wide last
# stage must raise the peak current by more than 5 % ----
set Y [gate_interp study/study.tcl]
twosided study_planted_stage "study equal delay" 0.02 1.15e-9 s [list apply {{Y x} { lindex [$Y eval [list study::equal $x 1.15e-9]] 1 }} $Y]
onesided study_planted_stage "study planted stage" 1.05 1 "x the reference's peak IDD" [list apply {{Y x} { $Y eval [list study::raised 0.02 [expr {0.02*$x}]] }} $Y] 1 0
case study_planted_stage "study planted stage" "peak IDD exactly 1.05 x the reference's" [$Y eval [list study::raised 0.02 [expr {0.02*1.05}]]] 0
interp delete $Y

# ---- char/lscheck.tcl: level-shifter outputs within 10 % of their rail, static current
# at most 1 uA (5 uA into VDD while VDD is unpowered) ----
set L [gate_interp char/lscheck.tcl]
foreach vout {3.3 1.2} {
    onesided "" "lscheck level" [expr {0.9*$vout}] 1 V [list apply {{L vout x} { $L eval [list ls::level_ok $x $vout 1] }} $L $vout] 1 0 "expected high, rail $vout V, Y "
    onesided "" "lscheck level" [expr {0.1*$vout}] 1 V [list apply {{L vout x} { $L eval [list ls::level_ok $x $vout 0] }} $L $vout] 0 1 "expected low, rail $vout V, Y "
}
foreach {what lim var} {"static current" 1e-6 ibound "VDD unpowered current" 5e-6 ibackpwr} {
    set b [$L eval [list set ls::$var]]
    foreach sg {1 -1} {
        onesided "" "lscheck $what" $lim 1 A [list apply {{L b sg x} { $L eval [list ls::current_ok [expr {$sg*$x}] $b] }} $L $b $sg] 0 1 "[expr {$sg > 0 ? "" : "(negative) "}]|I| "
    }
}
interp delete $L

# ---- flow/simcheck.tcl: logic level of a sampled output (1 above 90 %, 0 below 10 % of VDD) ----
set C [gate_interp flow/simcheck.tcl]
foreach vdd {3.3 3.0} {
    onesided inputs_swapped "simcheck level" [expr {0.9*$vdd}] 1 V [list apply {{C vdd x} { expr {[$C eval [list simcheck::level $x $vdd]] eq "1"} }} $C $vdd] 1 0 "VDD $vdd V, expected 1, output "
    onesided inputs_swapped "simcheck level" [expr {0.1*$vdd}] 1 V [list apply {{C vdd x} { expr {[$C eval [list simcheck::level $x $vdd]] eq "0"} }} $C $vdd] 0 1 "VDD $vdd V, expected 0, output "
}
interp delete $C

# ---- flow/seqcheck.tcl: a step's output at its level over the whole window ----
set Q [gate_interp flow/seqcheck.tcl]
foreach vdd {3.3 3.0} {
    onesided "" "seqcheck step" [expr {0.9*$vdd}] 1 V [list apply {{Q vdd x} { $Q eval [list seqcheck::step_ok 1 $vdd $x $vdd $vdd] }} $Q $vdd] 1 0 "VDD $vdd V, expected 1, window minimum "
    onesided "" "seqcheck step" [expr {0.1*$vdd}] 1 V [list apply {{Q vdd x} { $Q eval [list seqcheck::step_ok 0 0.0 0.0 $x $vdd] }} $Q $vdd] 0 1 "VDD $vdd V, expected 0, window maximum "
    onesided "" "seqcheck step" [expr {0.9*$vdd}] 1 V [list apply {{Q vdd x} { $Q eval [list seqcheck::step_ok 1 $x $x $vdd $vdd] }} $Q $vdd] 1 0 "VDD $vdd V, expected 1, end sample "
}
interp delete $Q

# ---- flow/seqwalk.tcl: a sampled output of the Verilog-model walk is 1 above 80 %, 0 below 20 % of VDD ----
set W [gate_interp flow/seqwalk.tcl]
foreach vdd {3.3 3.0} {
    onesided "" "seqwalk level" [expr {0.8*$vdd}] 1 V [list apply {{W vdd x} { expr {[$W eval [list seqwalk::level $x $vdd]] eq 1} }} $W $vdd] 1 0 "VDD $vdd V, read as 1: "
    onesided "" "seqwalk level" [expr {0.2*$vdd}] 1 V [list apply {{W vdd x} { expr {[$W eval [list seqwalk::level $x $vdd]] eq 0} }} $W $vdd] 0 1 "VDD $vdd V, read as 0: "
}
interp delete $W

# ---- study/indep.tcl: a figure of the study report against the independent bench (issue 41):
#      relative tolerance with an absolute floor (delay 1 % / 0.2 ps, peak IDD and Q 3 % / 0.02,
#      rail voltages 10 % / 2 mV) ----
set SI [gate_interp study/indep.tcl]
foreach {kind rel floor big small unit} {delay 0.01 0.2 1142.6 12.0 ps ipk 0.03 0.02 11.31 0.5 mA q 0.03 0.02 16.87 0.3 pC droop 0.10 2 61 12 mV over 0.10 2 30 8 mV gnd 0.10 2 48 10 mV rail 0.10 2 121 15 mV} {
    # a large value (relative part) and a small one (floor), both sides
    foreach ref [list $big $small] {
        set lim [expr {max($rel*$ref, double($floor))}]
        foreach s {1 -1} {
            onesided "" "study indep $kind" [expr {double($ref) + $s*$lim}] [expr {double($lim)/($ref + $s*$lim)}] $unit \
                [list apply {{SI kind ref x} { lindex [$SI eval [list sind::cmp $kind $x $ref]] 0 }} $SI $kind $ref] \
                [expr {$s < 0}] [expr {$s > 0}] "report $ref $unit, bench "
        }
    }
}
# issue 47: the sweep's C column (k x the decap cell's capacitance measured by the bench), 3 % or 0.0002 pF
foreach ref {3.46 0.0541 0.004} {
    set lim [expr {max(0.03*$ref, 0.0002)}]
    foreach s {1 -1} {
        onesided "" "study indep cdec" [expr {$ref + $s*$lim}] [expr {$lim/($ref + $s*$lim)}] pF \
            [list apply {{SI ref x} { lindex [$SI eval [list sind::cmp cdec $x $ref]] 0 }} $SI $ref] \
            [expr {$s < 0}] [expr {$s > 0}] "report $ref pF, bench "
    }
}
# issue 47: a printed "vs ref" percentage against the interval its printed figures allow, widened by
# the printed percentage's own rounding (0.05): 1154.0 ps against the reference's 1142.6 ps gives
# +0.9889 .. +1.0065 %, so +1.0 passes and +0.9, +1.1 (one step of the print past it) and x2 fail;
# droop 196 against 61 mV gives +217.89 .. +224.79 %: +217.9 and +224.8 pass, +217.8 and +224.9 fail
foreach {p a b want} {"+1.0 %" 1154.0 1142.6 1 "+0.9 %" 1154.0 1142.6 0 "+1.1 %" 1154.0 1142.6 0 "+2.0 %" 1154.0 1142.6 0
                      "+223.1 %" 196 61 1 "+217.9 %" 196 61 1 "+217.8 %" 196 61 0 "+224.8 %" 196 61 1 "+224.9 %" 196 61 0 "+111.6 %" 196 61 0} {
    case "" "study indep vs-ref" "printed $p for $a against $b" [$SI eval [list sind::pctok $p [$SI eval [list sind::pct $a $b]]]] $want
}
interp delete $SI

# ---- tests/indep_case.tcl: the bench against a case made apart (issue 48): delay 5 %, transition 10 %
#      of the case's number; indep/check.tcl: an arc's output starts its edge within 1 % of VDD of a rail ----
set IC [gate_interp tests/indep_case.tcl]
foreach {kind tol e} {delay 0.05 1.088 transition 0.10 0.632} {
    twosided "" "indep case $kind" $tol $e ns [list apply {{IC kind e x} { $IC eval [list icase::within $kind $x $e] }} $IC $kind $e]
}
foreach V {3.0 3.3} {
    foreach {base dir} {0 1 1 -1} {
        set lim [expr {0.01*$V}]
        foreach d {1 -1} {
            set x [expr {$base*$V + $dir*$lim*(1 + $d*$eps)}]
            case "" "indep settled" "VDD $V V, output starts at [format %.6f $x] V ([expr {$base ? "high" : "low"}] rail, limit 1 % of VDD)" \
                [$IC eval [list expr "\[ind::unsettled {v0 $x} 1 $V\] eq {}"]] [expr {$d < 0}]
        }
    }
}
interp delete $IC

# ---- flow/signoff.tcl: a value a flow used against the sign-off spec's row (issue 49): equal within
#      1e-6 relative (the SDC writers print 4 decimals) ----
set SO [gate_interp flow/signoff.tcl]
foreach ref {1.05 0.95 0.020 16} {
    twosided "" "signoff same" 1e-6 $ref "" [list apply {{SO ref x} { $SO eval [list so::same $x $ref] }} $SO $ref]
}
foreach {x ref want} {1.049 1.05 0 1.051 1.05 0 1.0500 1.05 1 0.0210 0.020 0 0.0190 0.020 0 0.0200 0.020 1} {
    case "" "signoff same" "SDC $x against the spec's $ref" [$SO eval [list so::same $x $ref]] $want
}
interp delete $SO

# ---- verilog/vcheck.tcl: a model's timing-check number against the Liberty's worst (issue 50): within
#      the model's 4-decimal print (5e-5 ns) ----
set VC [gate_interp verilog/vcheck.tcl]
foreach l {0.34375 0.00625 0.402656} {
    foreach s {1 -1} {
        onesided "" "vcheck" [expr {$l + $s*5e-5}] [expr {5e-5/$l}] ns [list apply {{VC l x} { $VC eval [list vc::same $x $l] }} $VC $l] [expr {$s < 0}] [expr {$s > 0}] "Liberty worst $l ns, model "
    }
}
interp delete $VC

# ---- flow/area.tcl: a Liberty cell's area against its LEF width x height (issue 51): 1e-6 relative ----
set AR [gate_interp flow/area.tcl]
foreach a {6.6528 1.3305600 253.3008} {
    twosided "" "area" 1e-6 $a um2 [list apply {{AR a x} { $AR eval [list area::same $x $a] }} $AR $a]
}
case "" "area" "Liberty 3.3264 um2 against the LEF's 6.6528 (halved)" [$AR eval {area::same 3.3264 6.6528}] 0
case "" "area" "Liberty 13.3056 um2 against the LEF's 6.6528 (doubled)" [$AR eval {area::same 13.3056 6.6528}] 0
interp delete $AR

# ---- verilog/delaycheck.tcl: a specify number against the Liberty value, within the Liberty's
#      6-digit rounding (vd::tol 1e-5 relative), never zero (issue 42) ----
set VD [gate_interp verilog/delaycheck.tcl]
foreach l {2.21113 0.0431} {
    onesided "" "vdelay" [expr {$l*(1+1e-5)}] 1e-5 ns [list apply {{VD l x} { $VD eval [list vd::same $x $l] }} $VD $l] 0 1 "Liberty $l ns, specify "
    onesided "" "vdelay" [expr {$l*(1-1e-5)}] 1e-5 ns [list apply {{VD l x} { $VD eval [list vd::same $x $l] }} $VD $l] 1 0 "Liberty $l ns, specify "
}
case "" "vdelay" "Liberty 0.0 ns, specify 0.0 ns (a zero is never a delay)" [$VD eval {vd::same 0.0 0.0}] 0
interp delete $VD

# ---- flow/lvs.tcl: the schematic's .subckt port order must be the Verilog model's (issue 43) ----
set LP [gate_interp flow/lvs.tcl]
case "" "lvs port order" "schematic A B Y VDD VSS, Verilog A B Y VDD VSS" [expr {[$LP eval {lvs_port_order {A B Y VDD VSS} {A B Y VDD VSS}}] eq ""}] 1
case "" "lvs port order" "schematic B A Y VDD VSS (two ports swapped), Verilog A B Y VDD VSS" [expr {[$LP eval {lvs_port_order {B A Y VDD VSS} {A B Y VDD VSS}}] eq ""}] 0
case "" "lvs port order" "schematic A B Y VSS VDD (supplies swapped), Verilog A B Y VDD VSS" [expr {[$LP eval {lvs_port_order {A B Y VSS VDD} {A B Y VDD VSS}}] eq ""}] 0
case "" "lvs port order" "no Verilog module for the cell" [expr {[$LP eval {lvs_port_order {A Y VDD VSS} {}}] eq ""}] 0
case "" "lvs port order" "Verilog header with USE_POWER_PINS read in order" [expr {[$LP eval {lvs_verilog_ports "module c (\n    input A,\n    output Y\n`ifdef USE_POWER_PINS\n    ,inout VDD,\n    inout VSS\n`endif\n);" c}] eq {A Y VDD VSS}}] 1
interp delete $LP

# ---- char/stacheck.tcl: OpenSTA path delay vs ngspice within 10 % ----
set Z [gate_interp char/stacheck.tcl]
twosided "" "stacheck" 0.10 0.789 ns [list apply {{Z x} { lindex [$Z eval [list stacheck::cmp $x 0.789]] 1 }} $Z]
interp delete $Z

# ---- char/lefsrc.tcl: SITE and MACRO against tech/template.tcl (equal within 1e-6 um) ----
set E [gate_interp char/lefsrc.tcl]
lassign [$E eval {list $::tpl::site_w $::tpl::H $::tpl::site_sym $::tpl::macro_sym}] sw H ssym msym
foreach s {1 -1} { foreach d {1 -1} {
    set x [expr {$sw + $s*1e-6*(1 + $d*$eps)}]
    case lef_attributes "lefsrc SITE SIZE" "width [format %.10g $x] um vs template $sw (1e-6 um)" [expr {![llength [$E eval [list lefsrc::site_errs $x $H $ssym CORE]]]}] [expr {$d < 0}]
    set x [expr {$H + $s*1e-6*(1 + $d*$eps)}]
    case lef_attributes "lefsrc SITE SIZE" "height [format %.10g $x] um vs template $H (1e-6 um)" [expr {![llength [$E eval [list lefsrc::site_errs $sw $x $ssym CORE]]]}] [expr {$d < 0}]
    set x [expr {3*$sw + $s*1e-6*(1 + $d*$eps)}]
    case lef_attributes "lefsrc MACRO SIZE" "width [format %.10g $x] um, 3 sites of $sw (1e-6 um)" [expr {![llength [$E eval [list lefsrc::macro_errs $x $H $msym]]]}] [expr {$d < 0}]
    set x [expr {$H + $s*1e-6*(1 + $d*$eps)}]
    case lef_attributes "lefsrc MACRO SIZE" "height [format %.10g $x] um vs template $H (1e-6 um)" [expr {![llength [$E eval [list lefsrc::macro_errs [expr {3*$sw}] $x $msym]]]}] [expr {$d < 0}]
} }
case lef_attributes "lefsrc SITE CLASS" "CLASS CORE" [expr {![llength [$E eval [list lefsrc::site_errs $sw $H $ssym CORE]]]}] 1
case lef_attributes "lefsrc SITE CLASS" "CLASS PAD" [expr {![llength [$E eval [list lefsrc::site_errs $sw $H $ssym PAD]]]}] 0
case lef_attributes "lefsrc SITE SYMMETRY" "SYMMETRY $ssym (template)" [expr {![llength [$E eval [list lefsrc::site_errs $sw $H $ssym CORE]]]}] 1
case lef_attributes "lefsrc SITE SYMMETRY" "SYMMETRY X $ssym" [expr {![llength [$E eval [list lefsrc::site_errs $sw $H [concat X $ssym] CORE]]]}] 0
case lef_attributes "lefsrc MACRO SYMMETRY" "SYMMETRY [lrange $msym 1 end] (one dropped)" [expr {![llength [$E eval [list lefsrc::macro_errs [expr {3*$sw}] $H [lrange $msym 1 end]]]]}] 0
interp delete $E

# ---- bicmos/circuit.tcl (used by bicmos/npn.tcl): a worst HBT voltage exceeds a breakdown limit ----
set B [gate_interp bicmos/circuit.tcl]
foreach {lim what} {1.4 "npn13G2 BVceo" 3.8 "npn13G2 BVcbo"} {
    onesided "" "npn breakdown" $lim 1 V [list apply {{B lim x} { expr {![$B eval [list bicmos::exceeds $x $lim]]} }} $B $lim] 0 1 "$what, worst "
    case "" "npn breakdown" "$what, worst exactly $lim V" [expr {![$B eval [list bicmos::exceeds $lim $lim]]}] 1
}
case "" "npn breakdown" "no limit stated (-), worst 99 V" [expr {![$B eval [list bicmos::exceeds 99 -]]}] 1
interp delete $B

puts "gates.tcl: [llength $gates] gates, $ncase cases, $nfail wrong"
exit [expr {$nfail > 0}]
