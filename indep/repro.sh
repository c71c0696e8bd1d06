#!/usr/bin/env bash
# CI's proof that the independent bench reproduces its cache (issue 40): CELL simulated again at
# CORNER must give every measurement line of its entry in indep/cache/CORNER.meas.gz (or
# $DOTAPER_INDEP_CACHE), all but the CPU-time line.
#   bash indep/repro.sh CELL CORNER LIB OUTDIR    one line "PASS|FAIL indep repro CELL CORNER: ...", exit 1 on FAIL
set -u
cell=${1:?usage} corner=${2:?usage} lib=${3:?usage} out=${4:?usage: indep/repro.sh CELL CORNER LIB OUTDIR}
rm -rf "$out"; mkdir -p "$out"
if ! tclsh indep/cache.tcl get "$corner" "$cell" "$lib" "$out/cached.meas" > /dev/null 2>&1; then
    echo "FAIL indep repro $cell $corner: not in the cache under the key of its current netlist, Liberty and bench (make indep indep-update)"; exit 1
fi
if ! tclsh indep/indep.tcl sim "$cell" "$corner" "$out" "$lib" > "$out/sim.log" 2>&1; then
    echo "FAIL indep repro $cell $corner: the simulation failed: $(tail -n 1 "$out/sim.log")"; exit 1
fi
n=$(grep -vc '^cpu ' "$out/cached.meas")
if diff <(grep -v '^cpu ' "$out/cached.meas") <(grep -v '^cpu ' "$out/$cell.$corner.meas") > "$out/diff.txt"; then
    echo "PASS indep repro $cell $corner: the bench reproduces all $n cached measurement lines"
else echo "FAIL indep repro $cell $corner: $(grep -c '^>' "$out/diff.txt") of $n measurement lines differ from the cache: $(grep -m1 '^>' "$out/diff.txt" | cut -c1-160)"; exit 1; fi
