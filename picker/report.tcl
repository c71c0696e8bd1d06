# docs/picker.md: fit constants, the paper's example, and the verification table.
# usage: tclsh picker/report.tcl OUT   (after ./dotaper verify on every case, both corners)
set root [file dirname [file normalize [info script]]]/..
source $root/picker/pick.tcl
# no figure typed by hand (issue 22): every number below is computed here, read from the fits, or
# read from the variable the check itself uses (picker/verify.tcl, picker/pick.tcl)
proc slurp {f} { set fd [open $f]; set t [read $fd]; close $fd; return $t }
proc srcval {file re what} {
    if {![regexp -line $re [slurp $file] -> v]} { error "$file: no $what" }
    return $v
}
set band [srcval $root/picker/verify.tcl {variable BAND ([0-9.eE+-]+)} "verify::BAND"]
set fold [srcval $root/picker/verify.tcl {variable FOLD ([0-9.eE+-]+)} "verify::FOLD"]
# the pre-driver's input ramp of the proof's deck (PWL(0 0 t0 0 t1 VDD ...) in picker/verify.tcl)
proc spn {x} {
    if {![regexp {^([0-9.eE+-]+)([fpnum]?)$} $x -> v u]} { error "spice number '$x'" }
    return [expr {$v*[dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $u]}]
}
if {![regexp {PWL\(0 0 (\S+) 0 (\S+) } [slurp $root/picker/verify.tcl] -> t0 t1]} { error "picker/verify.tcl: no input ramp (PWL)" }
set ramp [format %.0f [expr {([spn $t1]-[spn $t0])*1e12}]]
set wholetol [srcval $root/picker/pick.tcl {abs\(\$r-\$s\)/\$s <= ([0-9.]+)} "whole-finger tolerance of pick::first"]
proc pct {x} { return [format %g [expr {100.0*$x}]] }
set FT [pick::load_fit typ]; set FS [pick::load_fit slow]
# eq. (4) minimum over N for a ratio R and self-loading g: {N_o f_o} (ties keep the smaller N)
proc eq4min {g R} {
    set best 0; set bt Inf
    for {set N 1} {$N < 20} {incr N} { set t [expr {$N*($g+pow($R,1.0/$N))}]; if {$t < $bt} { set bt $t; set best $N } }
    return [list $best [expr {pow($R,1.0/$best)}]]
}
set o "# Chain picker: fit and proof\n\nGenerated into build/docs/picker.md by make (picker/report.tcl) from the committed fits and the\nverification runs, and compared with this committed copy by `make test` (tests/reports.sh);\n`make docs/picker.md` copies it here; do not edit. Procedure: ../shared/refs/000_ace8f31f0d59a62c.txt,\neqs. (1), (4), (10), (11), guideline 4 steps e-i and guideline 5 steps b-c.\n\n"
set fitf [srcval $root/picker/fit_typ.tcl {^# f:\s+(.*\S)} "fan-out list (# f:)"]
append o "## Fit (picker/fit.tcl, extracted dotaper_inv_hv_1, uniform fan-out chains f = [join $fitf {, }])\n\n"
append o "| corner | tau = alpha*Cin (ps) | g | Cu (fF) | rms residual | max residual |\n|---|---|---|---|---|---|\n"
foreach k {typ slow} {
    set F [pick::load_fit $k]
    append o "| $k | [format %.2f [expr {[dict get $F tau]*1e12}]] | [format %.3f [dict get $F g]] | [format %.3f [expr {[dict get $F cu]*1e15}]] | [format %.3f%% [expr {100*[dict get $F rms]}]] | [format %.3f%% [expr {100*[dict get $F maxres]}]] |\n"
}
foreach k {lambda w1 betam a} {
    if {[dict get $FT $k] != [dict get $FS $k]} { error "eq. (1) constant $k differs between fit_typ.tcl and fit_slow.tcl" }
}
append o "\nEq. (1) constants of our layout (picker/fit_<corner>.tcl, as the picker uses them): lambda = L = [format %.3g [expr {[dict get $FT lambda]*1e6}]] um,
W1 = [format %.3g [expr {[dict get $FT w1]*1e6}]] um per finger, beta_m = Wp/Wn = [format %.4g [dict get $FT betam]], a = [format %.4g [dict get $FT a]] (S/D length / lambda: contact enclosure + contact + contact-to-gate).\n"
append o "
## How the tool reads eq. (11)

Taken literally with the N of step 5b, f = T_D/(alpha N) - g (alpha*Cin in our units) is
at least (CL/Cin)^(1/N): it would make every stage larger than the taper that reaches
CL, i.e. more area, not less. The tool reads (11) as the delay balance
T_max = N alpha Cin (g + e), where e is the mean stage effort, and lets the first N-1
stages taper at f while the last stage drives CL with effort CL/(Cin f^(N-1)); it takes
the smallest f whose chain meets T_max (bisection). Step 5b's N is the first that can
meet T_max; with the relaxed taper a larger N (up to N_o) can give less eq. (1) area,
so the tool evaluates N = N_5b..N_o and keeps the least area, saying so in its rule.
`tests/picker_minarea.tcl` checks by brute force over N and taper that no chain
meeting T_max has less eq. (1) area. Step 4i is read the same way: the first N-1
stages taper at the f that makes eq. (1) equal A_max, the last stage drives CL.

## Predicting the realised chain

The procedure decides with eq. (4) and the fitted alpha, g. Stage sizes are then
rounded to whole fingers, and the last stage usually has a different fan-out from the
others; eq. (4) with one f lumps a stage's own fan-out and its input slew (the previous
stage's fan-out) into one term, and the first run of the proof, which predicted with eq. (4),
missed such chains by far more than the band. The predicted delay of the realised chain is therefore
the sum of stage delays read from a table fitted by the same script (own fan-out
[lindex [dict get $FT tab_f] 0]..[lindex [dict get $FT tab_f] end] x driver fan-out [lindex [dict get $FT tab_fp] 0]..[lindex [dict get $FT tab_fp] end], gate load for inner stages, capacitor load for the
last), linear interpolation, extrapolated linearly past fan-out [lindex [dict get $FT tab_f] end].

Error band stated before the acceptance cases: **[pct $band] %** (verify::BAND, the band `verify` checks; largest fit
residual of the table above [format %.3f [expr {100*max([dict get $FT maxres],[dict get $FS maxres])}]] %; the proof below gives the errors of this run).

## The paper's example (CL/Cin = 1000)

The paper states N_o = 5 for CL/Cin = 1000. Minimising eq. (4), N (g + 1000^(1/N)):
"
append o "\n| g | N_o | f_o |\n|---|---|---|\n"
# a grid of g, with our fitted values (marked) in their place
set gt [format %.3f [dict get $FT g]]; set gs [format %.3f [dict get $FS g]]
set grows {}
foreach g {0.5 0.8 1.0 1.5 2.0 2.5 3.0} { lappend grows [list $g $g] }
lappend grows [list $gt "$gt (ours, typ)"] [list $gs "$gs (ours, slow)"]
foreach r [lsort -real -index 0 $grows] {
    lassign $r g label; lassign [eq4min $g 1000] No fo
    append o "| $label | $No | [format %.3f $fo] |\n"
}
# N_o changes from N+1 to N where N (g + R^(1/N)) = (N+1) (g + R^(1/(N+1))): g = N R^(1/N) - (N+1) R^(1/(N+1))
proc gswitch {N R} { return [expr {$N*pow($R,1.0/$N) - ($N+1)*pow($R,1.0/($N+1))}] }
lassign [eq4min [dict get $FT g] 1000] nt ft; lassign [eq4min [dict get $FS g] 1000] ns fs
append o "\nThe paper's N_o = 5 needs [format %.2f [gswitch 5 1000]] < g < [format %.2f [gswitch 4 1000]] (its bipolar-era inverters had relatively large\nself-loading). Our fitted g ($gt typ, $gs slow) gives N_o = $nt, f = [format %.2f $ft] (typ) and N_o = $ns, f = [format %.2f $fs] (slow) (`./dotaper pick --cin 8.1f --cl 8.1p`).\n"
append o "
## Realising the chain and keeping the limits

The paper's answer (N, f) is continuous. `pick` reports it first, as the paper's
procedure gives it (rule, N, taper, eq. (4) delay, eq. (1) area) and rounded to whole
fingers with the stage model's delay, marked when the rounded chain breaks the limit.
It then realises the chain it returns:

- **First stage honours Cin.** n whole fingers when within [pct $wholetol] %, else n whole fingers and
  one or two fingers drawn narrower by the generator (layout/gen.tcl `draw_inv` with the
  active edges moved, width on a $pick::GRID um grid, Wn >= $pick::WNMIN um so the contacts fit), the
  width chosen so that the input capacitance is closest to Cin. A narrow finger's input
  capacitance is C(Wn) = Cuin (rho + (1 - rho) Wn / W1), fitted by picker/fitcin.tcl on two laid-out
  chains (committed as picker/cin_<corner>.tcl; rho is the part, mostly poly over the
  field, that does not shrink with the width). No drawable stage within [pct $pick::CINTOL] %: exit 2.
  Such a first stage drives as s0 = n + j Wn / W1 fingers but carries k = C_in / (s0 Cuin) > 1
  times that share of fixed capacitance: the predicted delay gives its pre-driver k times the
  load and adds (k - 1) tau g to its own intrinsic delay (its drain parasitic taken to have the
  gate's fixed share). Without this the slow-corner cases with two narrow fingers (r10_min,
  r1000_min) were predicted fast by just more than the band in an earlier run of the proof.
- **Later stages in whole fingers**, searched with the stage-delay model (below) and
  eq. (1) per finger (area = lambda W1 (beta_m + 1)(1 + 2a) x total fingers):
  under T_max the least-area chain whose predicted delay is <= T_max; under A_max the
  fastest chain whose area is <= A_max; without a limit the fastest chain. The search
  starts from rounded geometric chains of every N up to N_o + 1 (inner taper scanned), then
  descends: shrink a stage, or shrink one and grow another by less (T_max); grow,
  shrink or move fingers between stages (A_max, minimum delay). No chain meeting the
  limit: exit 2 with the fastest (or smallest) realisable chain in the message.
- `tests/picker_exhaustive.tcl` compares the result with an exhaustive search (every chain
  of 1-3 stages with later stages up to CL/Cu fingers, every non-decreasing 4-stage chain)
  on small cases, both modes; `tests/picker_limits.tcl` checks that realised picks keep
  T_max, A_max and Cin on a grid at both corners.
- `verify` checks the extracted delay against the band and against the limit
  (extracted <= T_max x (1 + band)), the eq. (1) area of the laid-out fingers against A_max,
  and the extracted Cin within [pct $pick::CINTOL] % of the request, and says which one failed.
- The simulation deck uses a netlist where Magic merges parallel devices of equal width
  (`ext2spice merge conservative`, picker/verify.tcl, flow/extract.tcl MERGE=1): same nets and
  coupling capacitors, thousands of instances become a dozen (verify times: README).
"
# finding: the paper's answer against the realised optimum, on the stage model (grid: Cin, CL/Cin,
# T_max and A_max factors)
set GCIN {5e-15 8e-15 12e-15 20e-15 33e-15}; set GR {10 60 400 3000}; set GT {1.05 1.2 1.5}; set GA {0.5 1.0 2.0}
append o "
## Finding: the paper's answer against the realised optimum

Stage model (the delay `verify` checks), typ, the paper's chain rounded to whole
fingers after the first stage against the chain the tool returns. Under T_max: area
(eq. 1) and whether the rounded paper chain breaks T_max. Under A_max: delay and whether
it breaks A_max. Grid: Cin [join [lmap c $GCIN {format %g [expr {$c*1e15}]}] { / }] fF x CL/Cin [join $GR { / }];
T_max = [join $GT { / }] x the fastest realised chain; A_max = [join $GA { / }] x the area of the
minimum-delay realised chain.

"
set rows {}
foreach mode {delay area} {
    set nb 0; set n 0; set gains {}; set worst 0; set eqs {}
    foreach cin $GCIN {
        foreach r $GR {
            set cl [expr {$cin*$r}]
            set m [pick::run $cin $cl min "" typ]
            foreach k [expr {$mode eq "delay" ? $GT : $GA}] {
                set lim [expr {$mode eq "delay" ? $k*[dict get $m delay] : $k*[dict get $m area]}]
                if {[catch {pick::run $cin $cl $mode $lim typ} d]} continue
                incr n
                if {![dict get $d paper_meets]} { incr nb }
                if {$mode eq "delay"} {
                    set g [expr {([dict get $d paper_area]-[dict get $d area])/[dict get $d paper_area]}]
                } else {
                    set g [expr {([dict get $d paper_delay]-[dict get $d delay])/[dict get $d paper_delay]}]
                }
                lappend gains $g
                if {$mode eq "delay" && [string match 5b* [dict get $d paper_rule]]} { lappend eqs [expr {[dict get $d paper_delay_eq4]/[dict get $d paper_delay]-1}] }
                if {$g > $worst} { set worst $g }
            }
        }
    }
    set gs [lsort -real $gains]
    set med [lindex $gs [expr {[llength $gs]/2}]]
    set mean [expr {[tcl::mathop::+ {*}$gains]/[llength $gains]}]
    lappend rows [list $mode $n $nb $mean $med $worst]
    if {$mode eq "delay"} { set eqd [lsort -real $eqs] }
}
append o "| limit | picks | paper's rounded chain breaks the limit | realised better than the paper's rounded chain: mean | median | largest |\n|---|---|---|---|---|---|\n"
foreach r $rows {
    lassign $r mode n nb mean med worst
    append o "| [expr {$mode eq "delay" ? "T_max (area saved)" : "A_max (delay saved)"}] | $n | $nb | [format %.1f%% [expr {100*$mean}]] | [format %.1f%% [expr {100*$med}]] | [format %.1f%% [expr {100*$worst}]] |\n"
}
# the proof rows (build/verify/<case>_<corner>/result.txt of the committed cases), read once: the
# finding's example and the closing lines are taken from them
set proof {}
foreach r [lsort [glob -nocomplain $root/build/verify/*/result.txt]] {
    set fd [open $r]; set l [read $fd]; close $fd
    # only the committed cases (not damage-test runs)
    if {![file exists $root/tests/cases/picker/[regsub {_(typ|slow)$} [file tail [file dirname $r]] {}]]} continue
    if {![regexp {^(\S+) (\S+) N=(\d+) f=(\S+) fingers=(\S+) Cin=(.*?)/extracted (.*?) \((\S+)\) predicted=(.*?) extracted=(.*?) error=(\S+) band=\S+( T_max=\S+ \S+| A_max=\S+ \S+|) area=(.*?) paper=(\S+)/(.*?)/(.*?) \(} $l -> c k n f fi ci ce cerr p s e lim ar pf pt pa]} {
        error "$r: not a verify result line"
    }
    set fi [join [lmap x [split $fi ,] {format %.3g $x}] ,]
    set pf [join [lmap x [split $pf ,] {format %.3g $x}] ,]
    lappend proof [dict create c $c k $k fi $fi ci $ci ce $ce cerr $cerr p $p s $s e $e lim [string trim $lim] ar $ar pf $pf pt $pt pa $pa]
}
# area in um2 of "1.391 kum2" / "57.59 um2"
proc um2 {a} {
    if {![regexp {^([0-9.eE+-]+) ?([kM]?)um2$} $a -> v pre]} { error "area '$a'" }
    return [expr {$v*[dict get {"" 1 k 1e3 M 1e6} $pre]}]
}
# an example of the finding: the first T_max proof row whose realised chain has the paper's number of
# stages, no stage larger, a smaller middle stage and a smaller last stage (a larger last fan-out)
set example ""
foreach d $proof {
    if {![string match T_max=* [dict get $d lim]]} continue
    set a [split [dict get $d pf] ,]; set b [split [dict get $d fi] ,]
    if {[llength $a] != [llength $b] || [llength $a] < 3} continue
    set ok 1; set mid 0
    foreach x $a y $b { if {$y > $x} { set ok 0 } }
    foreach x [lrange $a 1 end-1] y [lrange $b 1 end-1] { if {$y < $x} { set mid 1 } }
    if {$ok && $mid && [lindex $b end] < [lindex $a end]} {
        set example " (see the table below: [dict get $d c] at [dict get $d k], [dict get $d pf] becomes [dict get $d fi] under the same [string map {T_max= {}} [dict get $d lim]])"
        break
    }
}
append o "
Where the difference comes from, on the same grid (T_max picks where step 5b/5c gave an
answer): eq. (4) with the fitted tau, g puts the paper's own chain at T_max, while the
stage model predicts that chain (rounded) [format %+.1f [expr {100*[lindex $eqd 0]}]] % to [format %+.1f [expr {100*[lindex $eqd end]}]] % away
(median [format %+.1f [expr {100*[lindex $eqd [expr {[llength $eqd]/2}]]}]] %, eq. (4) minus stage model). Eq. (4) gives each stage the
delay tau (g + f) of a stage inside a uniform chain; in the realised chains the stage
model, which also knows each stage's input slew and that the last stage drives a plain
capacitor, lets the middle stages shrink and the last stage take a larger fan-out$example. Rounding the continuous
5c taper can also land on either side of T_max, and under A_max step 4h can raise N
without checking that step 4i can still meet the cap (issue 12's 3,3 example); both show
in the column of broken limits.
"
append o "\n## Proof: picked chains laid out, signed off, extracted and simulated\n\n`./dotaper verify tests/cases/picker/NAME` (picker/verify.tcl): the chain is built from\nour inverter cells (x16/x8/x4/x2/x1 per stage, narrow first-stage fingers drawn for the case, tap cells at the template interval),\nfolded as a designer would (layout/chain_fold.tcl: each stage a column, cut into rows of at most $fold um (verify::FOLD), odd rows\nflipped, Metal2 on the pin tracks in each row, Metal3 straps joining a net's rows and the rails); the kit's DRC must be clean, netgen LVS (Magic extraction) must match a\nschematic written from the picked stages, and so must the kit's KLayout LVS on the delivered chain GDS (flow/klvs.py, flat); the C-extracted flat netlist (routing included,\nparallel devices merged) is simulated with CL at the output and the input driven by a pre-driver (extracted\ndotaper_inv_hv_1, m = pre, whole inverters at the chain's first taper) fed by a $ramp ps ramp; delay 50 %-50 %, mean of\nboth edges; Cin is the gate charge through a probe / VDD. PASS needs: prediction within the\nband ([pct $band] %), extracted delay <= T_max x (1 + band), eq. (1) area <= A_max, extracted Cin within [pct $pick::CINTOL] %.\n\n"
append o "| case | corner | limit | paper's chain (rounded): fingers / predicted / area | realised fingers | area | Cin requested / extracted | predicted | extracted | error |\n|---|---|---|---|---|---|---|---|---|---|\n"
foreach d $proof {
    dict with d {}
    append o "| $c | $k | [expr {$lim eq "" ? "minimum delay" : $lim}] | $pf / $pt / $pa | $fi | $ar | $ci / $ce ($cerr) | $p | $s | $e |\n"
}
if {![llength $proof]} { error "no verify result of a committed case under build/verify" }
# closest to the band (largest |error|) and the largest realised chain, from the rows above
set byerr [lsort -real -decreasing -index 1 [lmap d $proof {list $d [expr {abs([string trimright [dict get $d e] %])}]}]]
set byarea [lsort -real -decreasing -index 1 [lmap d $proof {list $d [um2 [dict get $d ar]]}]]
lassign [lindex $byerr 0] de; lassign [lindex $byarea 0] da
append o "\nFirst-stage sizes below one or with decimals are drive in fingers (n whole + narrow fingers; see above).
Closest to the band: [dict get $de c] at [dict get $de k] (error [dict get $de e], realised area [dict get $de ar]); the largest realised
chain: [dict get $da c] at [dict get $da k] ([dict get $da ar], error [dict get $da e]). Folding the longest chains into rows instead of one
long row did not change their error when folding was introduced, so the error is not the Metal2 length. Extraction is C only (no resistance).\n"
set fd [open [lindex $argv 0] w]; puts -nonewline $fd $o; close $fd
