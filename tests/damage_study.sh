#!/usr/bin/env bash
# Damage test of the study's distinct-variants check: a copy of study/variants.tcl whose
# area-capped variant is made the same chain as the tapered one must FAIL naming both.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
plan 1
D=build/damage_study; rm -rf $D; mkdir -p $D
tclsh - > $D/variants_dup.tcl <<'TCL'
source study/variants.tcl
set v1 [lsearch -inline -index 0 $variants v1-tapered]
set i [lsearch -index 0 $variants v2-areacap]
lset variants $i 1 [lindex $v1 1]
lset variants $i 2 [lindex $v1 2]
puts "set variants [list $variants]"
puts "set reference [list $reference]\nset reference_delay $reference_delay"
TCL
out=$(VARIANTS=$D/variants_dup.tcl tclsh study/study.tcl distinct 2>&1); rc=$?
if [ $rc -ne 0 ] && grep -q "FAIL.*v1-tapered and v2-areacap are the same chain" <<<"$out"; then
    echo "PASS damage study variants (v2-areacap made equal to v1-tapered) caught: $out"
else echo "FAIL damage study variants (v2-areacap made equal to v1-tapered) NOT caught (rc=$rc): $out"; fi
closing
