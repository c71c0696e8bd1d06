#!/usr/bin/env bash
# A picker proof is never stale: after a green run, editing a case file (tests/cases/picker/<case>)
# must make an incremental make re-run that case's proof at both corners, and only that case's.
# make -q (question mode) tells without running anything; -W CASE treats the case as edited.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
case=r300_tmax; other=r10_min; corners=(typ slow)
# the edited case's proof at each corner, the other case's proof
plan $((${#corners[@]} + 1))
logs=$(for k in "${corners[@]}"; do printf 'build/verify/%s_%s.log ' $case $k; done)
# netlists and LEF are replaced only when their content changes (the Makefile's cmp -s): after a
# change to a script that made the same content they stay older than it, and make -q would call
# everything out of date; -o treats them as they are (what an incremental make does with them)
old=$(for f in build/cells/*/lvs.spice build/cells/*/pex.spice build/cells/*/cell.lef; do printf -- '-o %s ' $f; done)
make() { command make $old "$@"; }
if ! make -q $logs build/verify/${other}_typ.log 2>/dev/null; then
    # nothing can be asked of make: every check fails
    for k in "${corners[@]}"; do echo "FAIL picker case $case edited ($k): the proofs of $case/$other are not up to date after the build (see build/make.log)"; done
    echo "FAIL picker case $case edited ($other stays): the proofs of $case/$other are not up to date after the build (see build/make.log)"
else
    for k in "${corners[@]}"; do
        l=build/verify/${case}_$k.log
        if make -q -W tests/cases/picker/$case $l 2>/dev/null; then
            echo "FAIL picker case $case edited: $l would NOT be re-run on an incremental make"
        else echo "PASS [fault picker_case_edited] picker case $case edited: $l is re-run on an incremental make"; fi
    done
    # editing one case does not redo another case's proof
    if make -q -W tests/cases/picker/$case build/verify/${other}_typ.log 2>/dev/null; then
        echo "PASS picker case $case edited: the proof of $other stays (only the edited case re-runs)"
    else echo "FAIL picker case $case edited: the proof of $other would be re-run too"; fi
fi
closing
