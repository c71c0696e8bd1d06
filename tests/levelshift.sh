#!/usr/bin/env bash
# Level shifters (issue 15): views regenerate to the committed ones, the Liberty check, OpenSTA
# reads each Liberty silently, Icarus compiles the Verilog, docs/levelshift.md regenerates.
# (The per-cell check build/cells/<cell>/ls.ok is a stamp of tests/run.sh.) PASS/FAIL lines.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
J=${JOBS:-$(nproc)}
libs=(); for k in typ slow fast; do libs+=("$(tclsh char/lslib.tcl libname $k).lib"); done
vdefs=("" -DUSE_POWER_PINS)
mainks=(typ_3p30V_25C slow_3p00V_125C fast_3p60V_m40C)
# the lines of fixed count: a view per Liberty and the Verilog (regenerated), per Liberty
# char/lslib.tcl check (one line) and sta, iverilog per define, the docs, default_max_transition
# per main-library corner, internal_power on the arcs, the gate boundary cases (one line).
# The leakage and drive-limit blocks state theirs below, once their cell lists are known.
plan $(( (${#libs[@]} + 1) + 2 * ${#libs[@]} + ${#vdefs[@]} + 1 + ${#mainks[@]} + 1 + 1 ))
views=(); for f in "${libs[@]}" dotaper_ls_hv.v; do views+=(build/lib/$f); done
mkdir -p build/check_ls
make -k -j"$J" "${views[@]}" docs/levelshift.md > build/check_ls/make.log 2>&1
for f in "${libs[@]}" dotaper_ls_hv.v; do
    if grep -Fq "Target 'build/lib/$f' not remade" build/check_ls/make.log || [ ! -e build/lib/$f ]; then echo "FAIL lib/$f: not remade (see build/check_ls/make.log)"
    elif cmp -s lib/$f build/lib/$f; then echo "PASS lib/$f equals regenerated"
    else echo "FAIL lib/$f differs from build/lib/$f (make ls-update if intended)"; fi
done
for f in "${libs[@]}"; do
    tclsh char/lslib.tcl check lib/$f
    out=$(printf 'read_liberty lib/%s\n' "$f" | sta -no_init -no_splash -exit /dev/stdin 2>&1)
    if [ -z "$out" ] && [ -s lib/$f ]; then echo "PASS sta reads lib/$f silently"; else echo "FAIL sta reads lib/$f: $(head -n1 <<<"$out")"; fi
done
for d in "${vdefs[@]}"; do
    if out=$(iverilog -g2005 -gspecify $d -o build/check_ls/v.vvp lib/dotaper_ls_hv.v 2>&1); then echo "PASS iverilog lib/dotaper_ls_hv.v ${d:-plain}"
    else echo "FAIL iverilog lib/dotaper_ls_hv.v ${d:-plain}: $(head -n1 <<<"$out")"; fi
done
if git diff --quiet -- docs/levelshift.md docs/datasheets/dotaper_lsup_hv_1.md docs/datasheets/dotaper_lsup_hv_4.md docs/datasheets/dotaper_lsdn_hv_1.md docs/datasheets/dotaper_lsdn_hv_4.md 2>/dev/null && ! grep -Fq "Target 'docs/levelshift.md' not remade" build/check_ls/make.log; then echo "PASS docs/levelshift.md and the level-shifter datasheets equal regenerated"
else echo "FAIL docs/levelshift.md or a docs/datasheets/dotaper_ls*.md differs from regenerated or was not remade (see build/check_ls/make.log)"; fi
# ---- issue 23: DC leakage, internal_power, max_transition, A's capacitance and drive limit, main rail ----
declare -A LSC=([typ]=tt_25 [slow]=ss_125 [fast]=ff_m40)
cells=(); for f in build/cells/dotaper_ls*_hv_*/pex.spice; do c=${f#build/cells/}; cells+=("${c%%/*}"); done
# char/lslib.tcl leakcheck: one line per cell of the Liberty file (lsl::cells, the list it
# loops over); a file whose cells cannot be read fails in one line instead
for k in typ slow fast; do
    f=lib/$(tclsh char/lslib.tcl libname $k).lib
    n=$(tclsh /dev/stdin "$f" <<<'source char/lslib.tcl; lassign [lsl::cells [lindex $argv 0]] g c; puts [expr {[llength $c]/2}]' 2>/dev/null)
    if [[ $n =~ ^[0-9]+$ ]] && [ "$n" -gt 0 ]; then
        # issue 52: one line per level shifter of the file and per one the file lacks (built, with a DC result)
        x=$(tclsh /dev/stdin "$f" "${cells[@]}" <<<'source char/lslib.tcl; lassign [lsl::cells [lindex $argv 0]] g c; set n 0; foreach x [lrange $argv 1 end] { if {![dict exists $c $x]} { incr n } }; puts $n' 2>/dev/null)
        plan $((n + ${x:-0}))
        dats=(); for c in "${cells[@]}"; do dats+=(build/ls/$c/${LSC[$k]}.dat); done
        tclsh char/lslib.tcl leakcheck $f "${dats[@]}"
    else plan 1; echo "FAIL [ls.leakage_dc] $f: no level-shifter cell read ('$n')"; fi
done
# default_max_transition equal to the main library's, every corner
for k in "${mainks[@]}"; do
    m=$(zcat lib/dotaper_hv_$k.lib.gz 2>/dev/null | sed -n 's/^ *default_max_transition : \([0-9.]*\);.*/\1/p' | head -n1)
    c=${k%%_*}; f=lib/$(tclsh char/lslib.tcl libname $c).lib
    l=$(sed -n 's/^ *default_max_transition : \([0-9.]*\);.*/\1/p' $f | head -n1)
    if [ -n "$m" ] && [ "$m" = "$l" ]; then echo "PASS [ls.max_transition] $f: default_max_transition $l ns = lib/dotaper_hv_$k.lib.gz's"
    else echo "FAIL [ls.max_transition] $f: default_max_transition '$l', lib/dotaper_hv_$k.lib.gz has '$m'"; fi
done
# figure: level-shifter arcs without internal_power, from the committed Liberty
tclsh flow/figure.tcl -drop ls.internal_power_missing_count
if read -r miss narcs where < <(tclsh char/lslib.tcl ipmissing lib/dotaper_ls_hv_*.lib) && [ "${narcs:-0}" -gt 0 ]; then
    tclsh flow/figure.tcl ls.internal_power_missing_count "$miss" "tests/levelshift.sh: char/lslib.tcl ipmissing on lib/dotaper_ls_hv_*.lib, $narcs arcs (every corner) without internal_power rise_power and fall_power of their related pin${where:+: $where}"
    if [ "$miss" = 0 ]; then echo "PASS [ls.internal_power_missing_count] internal_power on all $narcs level-shifter arcs of lib/dotaper_ls_hv_*.lib"
    else echo "FAIL [ls.internal_power_missing_count] $miss of $narcs level-shifter arcs without internal_power: $where"; fi
else echo "FAIL [ls.internal_power_missing_count] no level-shifter arc counted in lib/dotaper_ls_hv_*.lib"; fi
# A's drive limit by simulation at every corner (lsup_hv: switches just inside, stalls just past);
# char/lslib.tcl drivecheck prints one line per cell and corner
dks=(typ slow fast)
plan $(( ${#dks[@]} * ${#cells[@]} ))
for k in "${dks[@]}"; do
    f=lib/$(tclsh char/lslib.tcl libname $k).lib
    for c in "${cells[@]}"; do tclsh char/lslib.tcl drivecheck $c build/cells/$c/pex.spice $f build/check_ls/drive/${c}_$k; done
done
# the gates of these checks with numbers: just inside passes, just past fails, both sides
tclsh /dev/stdin <<'TCL' || echo "FAIL [ls.gates] the gate boundary script did not run"
set argv0 levelshift; set argv {}
source char/lscheck.tcl
source char/lslib.tcl
set n 0; set bad {}
proc case {what got want} { global n bad; incr n; if {$got != $want} { lappend bad "$what: [expr {$got ? "passes" : "fails"}]" } }
set d 1e-12; set t $ls::dctol
case "settled just inside above" [ls::settled_ok $d [expr {$d*(1+$t*0.99)}]] 1
case "settled just past above"   [ls::settled_ok $d [expr {$d*(1+$t*1.01)}]] 0
case "settled just inside below" [ls::settled_ok $d [expr {$d*(1-$t*0.99)}]] 1
case "settled just past below"   [ls::settled_ok $d [expr {$d*(1-$t*1.01)}]] 0
set t $lsl::ltol
case "leakage just inside above" [lsl::leak_ok [expr {100*(1+$t*0.99)}] 100] 1
case "leakage just past above"   [lsl::leak_ok [expr {100*(1+$t*1.01)}] 100] 0
case "leakage just inside below" [lsl::leak_ok [expr {100*(1-$t*0.99)}] 100] 1
case "leakage just past below"   [lsl::leak_ok [expr {100*(1-$t*1.01)}] 100] 0
set r [lsl::mt_drive [lsl::drive_mt 5935 0.0105] 0.0105]
case "drive limit round trip ($r ohm)" [expr {abs($r-5935) < 1e-6}] 1
case "leakage sums both supplies" [expr {abs([ls::leakpower -1e-12 2e-12 3.3 1.2]-5.7e-12) < 1e-20}] 1
if {[llength $bad]} { puts "FAIL \[ls.gates\] [llength $bad] of $n boundary cases wrong: [join $bad {; }]" } else { puts "PASS \[ls.gates\] $n boundary cases of the settled-leakage, Liberty-leakage and drive-limit gates" }
TCL
closing
