#!/usr/bin/env bash
# Judge stamps after `make -k STAMP...` (each stamp named as a goal): prints one PASS/FAIL line
# per stamp. usage: tests/stamps.sh MAKELOG STAMP...
# A stamp passes only if it exists AND make did not report it "not remade because of errors":
# every check recipe removes its stamp before it runs, so a failed check leaves none, and a
# stamp whose prerequisite failed (recipe not run, old stamp still there) is named by make.
set -u
source "$(dirname "$0")/verdicts.sh"
log=$1; shift
plan $#
for s in "$@"; do
    name=${s#build/}
    # the abutment array's DRC proves a brief feature (spec/brief.tsv, flow/unmet.tcl)
    [ "$s" = build/array/drc.ok ] && name="[feature library.abutment_array] $name"
    if [ ! -e "$s" ]; then
        echo "FAIL $name: $(tail -n 1 "$s.log" 2>/dev/null || echo "not built, see $log")"
    elif grep -Fq "Target '$s' not remade because of errors." "$log"; then
        echo "FAIL $name: not remade, a prerequisite failed (see $log); the stamp of an earlier run is ignored"
    else
        echo "PASS $name"
    fi
done
closing
