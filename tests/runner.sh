#!/usr/bin/env bash
# The runner's own judge (issue 38): the scripts of tests/cases/runner run and are judged by the
# functions tests/run.sh runs every test script with (tests/judge.sh: run_script, judge_script). Each broken
# one (exit 3 before any verdict, stopped half-way, a crashed feed, non-zero exit, more verdicts than
# planned, no plan) must get a FAIL line naming it; the complete one (good.sh) none.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
source tests/judge.sh
C=tests/cases/runner
TLOG=build/runner; rm -rf $TLOG; mkdir -p $TLOG
cases=(exit3 halfway crash nonzero extra noplan good)
plan ${#cases[@]}
for c in "${cases[@]}"; do
    run_script $C/$c.sh; rc=$(cat $TLOG/$c.sh.rc)
    v=$(judge_script $C/$c.sh)
    nf=$(grep -c "^FAIL $C/$c.sh: " <<<"$v")
    if [ $c = good ]; then
        if [ "$nf" = 0 ] && ! grep -q '^FAIL' <<<"$v"; then echo "PASS runner: complete script $c.sh passes ($(grep -c '^PASS' <<<"$v") verdicts)"
        else echo "FAIL runner: complete script $c.sh judged failing: $(grep -m1 '^FAIL' <<<"$v")"; fi
    elif [ "$nf" -gt 0 ]; then echo "PASS runner: $c.sh fails, named: $(grep -m1 "^FAIL $C/$c.sh: " <<<"$v" | cut -c1-160)"
    else echo "FAIL runner: $c.sh (rc=$rc) not caught: $(tr '\n' ' ' <<<"$v" | cut -c1-200)"; fi
done
closing
