#!/usr/bin/env bash
# Issue 48: the independent bench against a case made apart from it. tests/fixtures/c-icg-slow-fall
# (a copy of the shared case: dlclkp_hv_1's falling CLK->GCLK edge at slow, two table points, the
# expected delay and transition from two simulations made apart) is compared with the bench's own
# measurement of the cell, simulated here (indep.tcl sim, not the cache; about 20 s), by
# tests/indep_case.tcl: each point within the bench's tolerances (delay 5 %, transition 10 %).
# The bench's measurement before issue 48's fix (tests/cases/indep/dlclkp_slow_before48.meas: the
# CLK fall started while GCLK was still rising) must fail both points; the check (indep.tcl check)
# must call an output that starts its edge off its rail a bench error, naming the cell; a case
# without its title is bad input (exit 2).
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
plan 5
D=build/indep_case; rm -rf $D; mkdir -p $D
F=tests/fixtures/c-icg-slow-fall/README.md
cell=dotaper_dlclkp_hv_1; lib=$(ls build/lib/dotaper_hv_slow_*.lib 2>/dev/null | head -n 1)
if [ -n "$lib" ] && tclsh indep/indep.tcl sim $cell slow $D "$lib" > $D/sim.log 2>&1; then
    out=$(tclsh tests/indep_case.tcl $F $D/$cell.slow.meas 2>&1); rc=$?
    if [ $rc = 0 ] && [ "$(grep -c '^PASS' <<<"$out")" = 2 ]; then echo "PASS case c-icg-slow-fall: the bench (simulated here) meets both points: $(tr '\n' ' ' <<<"$out" | sed 's/PASS indep case c-icg-slow-fall: //g' | cut -c1-300)"
    else echo "FAIL case c-icg-slow-fall: the bench (simulated here) misses the case (rc=$rc): $(tr '\n' ' ' <<<"$out" | cut -c1-400)"; fi
    # the check: the grid5 falling copy's start level moved to 2.28 V (76 % of VDD, the level the
    # bench started from before the fix) must be a bench error naming the cell
    awk '/^arc / && /pt grid5 slew 1.3 load 0.11 / && / idir1 fall / { sub(/ v0 [^ }]+/, " v0 2.282421e+00") } { print }' $D/$cell.slow.meas > $D/unsettled.meas
    if cmp -s $D/$cell.slow.meas $D/unsettled.meas; then echo "FAIL damage indep: start level not planted (no grid5 falling copy of $cell)"
    else
        out=$(tclsh indep/indep.tcl check "$lib" $cell slow $D/unsettled.meas 2>&1); rc=$?
        if [ $rc = 1 ] && grep -q "^FAIL .*$cell slow CLK->GCLK.*bench error: output not settled before the edge (at 2.282 V" <<<"$out"; then
            echo "PASS damage indep: an output starting its edge at 76 % of VDD is a bench error: $(grep -m1 'bench error' <<<"$out" | cut -c1-200)"
        else echo "FAIL damage indep: an output starting its edge at 76 % of VDD not called a bench error (rc=$rc): $(grep -m1 'GCLK' <<<"$out" | cut -c1-200)"; fi
    fi
else
    echo "FAIL case c-icg-slow-fall: the bench did not simulate $cell at slow (${lib:-no slow Liberty}; $D/sim.log)"
    echo "FAIL damage indep: not run (no measurement of $cell)"
fi
out=$(tclsh tests/indep_case.tcl $F tests/cases/indep/dlclkp_slow_before48.meas 2>&1); rc=$?
if [ $rc = 1 ] && [ "$(grep -c '^FAIL.*not settled' <<<"$out")" = 2 ]; then echo "PASS case c-icg-slow-fall: the bench's measurement before the fix fails both points: $(grep -m1 '^FAIL' <<<"$out" | cut -c1-200)"
else echo "FAIL case c-icg-slow-fall: the bench's measurement before the fix passes (rc=$rc): $(tr '\n' ' ' <<<"$out" | cut -c1-300)"; fi
# bad input: a case without its title line, a missing measurement file
sed 1d $F > $D/notitle.md
out=$(tclsh tests/indep_case.tcl $D/notitle.md tests/cases/indep/dlclkp_slow_before48.meas 2>&1); rc=$?
if [ $rc = 2 ] && grep -q "no title" <<<"$out"; then echo "PASS case without its title: exit 2: $out"; else echo "FAIL case without its title (rc=$rc): $out"; fi
out=$(tclsh tests/indep_case.tcl $F $D/none.meas 2>&1); rc=$?
if [ $rc = 2 ] && grep -q "cannot read" <<<"$out"; then echo "PASS case with no measurement file: exit 2: $out"; else echo "FAIL case with no measurement file (rc=$rc): $out"; fi
closing
