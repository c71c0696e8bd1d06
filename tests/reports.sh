#!/usr/bin/env bash
# Generated reports (issue 22): each committed report docs/<name>.md equals its regeneration
# build/docs/<name>.md (flow/mdcmp.tcl: the count of differing lines must be 0; a failure names the file
# and its first differing line). docs/gcd.md is compared by `make gcd` itself (not in CI: ~20 CPU-min).
# Damage (fault report_edited): a copy of each committed report with one figure changed by hand must
# fail the same comparison, naming the file and the edited line. Boundary (limit report_edited): the
# comparison's verdict on 0 differing lines passes, on 1 fails.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
J=${JOBS:-$(nproc)}
ok()  { echo "PASS $*"; }
bad() { echo "FAIL $*"; }
CMP=flow/mdcmp.tcl
R=build/reports; D=$R/damage
mkdir -p $R; rm -rf $D; mkdir -p $D/docs
# the reports CI builds (make print-ci-goals); a no-op once built
ci=(cells picker study block)
# the reports damaged by hand (gcd: against its committed copy)
damaged=(cells picker study block gcd)
# each CI report against its regeneration, each damaged report, the gate's 3 boundary checks
plan $((${#ci[@]} + ${#damaged[@]} + 3))
make -k -j"$J" $(for n in "${ci[@]}"; do echo build/docs/$n.md; done) > $R/make.log 2>&1
# never compare a stale regeneration: a goal make could not remake fails here
notremade() { grep -Fq "Target '$1' not remade because of errors." $R/make.log; }
regen_ok=()
for n in "${ci[@]}"; do
    g=build/docs/$n.md
    if notremade $g || [ ! -f $g ]; then bad "docs/$n.md: regeneration $g not remade (see $R/make.log)"; continue; fi
    if out=$(tclsh $CMP docs/$n.md $g); then ok "${out#PASS }"; regen_ok+=($n); else bad "${out#FAIL }"; fi
done

# damage: one figure of each committed report edited by hand (the last figure of the line matching
# the pattern: its last digit + 1), compared with the regeneration (gcd: with the committed copy, as
# `make gcd` compares it with its regeneration); must fail naming the file and the edited line
declare -A what=(
    [cells]='^\| typ \| mos_tt '            # FO4 of inv_hv_1 at typ, mean
    [picker]='^\| typ \| [0-9]'             # fit at typ
    [study]='^\| ref-leastarea \| package ' # the reference chain under the package supply, typ
    [block]='^\| signal wirelength '
    [gcd]='^\| \*\*Fmax, typ'
)
for n in "${damaged[@]}"; do
    c=docs/$n.md
    if ! e=$(tclsh $CMP -damage $c $D/$c "${what[$n]}" 2>&1); then bad "[fault report_edited] $c: could not edit a figure: $e"; continue; fi
    if [ "$n" = gcd ]; then g=$c
    elif [[ " ${regen_ok[*]-} " == *" $n "* ]]; then g=build/docs/$n.md
    else bad "[fault report_edited] $c: no equal regeneration to compare a damaged copy with (see above)"; continue; fi
    line=${e%%:*}; line=${line#line }
    if out=$(tclsh $CMP $D/$c $g $c); then bad "[fault report_edited] $c with a figure edited by hand ($e) passed the comparison: $out"
    elif [[ "$out" == "FAIL $c differs from its regeneration"*"first at line $line:"* ]]; then
        ok "[fault report_edited] $c with a figure edited by hand caught, naming the file and line $line: ${out#FAIL }"
    else bad "[fault report_edited] $c with a figure edited by hand ($e): the comparison did not name the file and line $line: $out"; fi
done

# the gate's boundary: 0 differing lines pass, 1 fails; on the numbers and on a real pair (the
# committed docs/cells.md against itself and against its copy with one figure edited)
if tclsh $CMP -verdict 0; then ok "[limit report_edited] 0 differing lines pass"; else bad "[limit report_edited] 0 differing lines fail"; fi
if tclsh $CMP -verdict 1; then bad "[limit report_edited] 1 differing line passes"; else ok "[limit report_edited] 1 differing line fails"; fi
if [ -f $D/docs/cells.md ]; then
    n0=$(tclsh $CMP -count docs/cells.md docs/cells.md); n1=$(tclsh $CMP -count $D/docs/cells.md docs/cells.md)
    if [ "$n0" = 0 ] && tclsh $CMP docs/cells.md docs/cells.md > /dev/null && [ "$n1" = 1 ] && ! tclsh $CMP $D/docs/cells.md docs/cells.md > /dev/null; then
        ok "[limit report_edited] docs/cells.md against itself: $n0 differing lines, passes; with one figure edited: $n1, fails"
    else bad "[limit report_edited] docs/cells.md: $n0 differing lines against itself, $n1 with one figure edited (want 0 passing, 1 failing)"; fi
else bad "[limit report_edited] no damaged copy of docs/cells.md"; fi
closing
