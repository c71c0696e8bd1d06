#!/usr/bin/env bash
# Damage tests for the level-shifter checks (issue 15), each on a copy (build/damage_ls), each
# must FAIL naming the damaged cell:
#  1. lsup_hv_1 with one gate of the cross-coupled pair cut (MP2's gate off X, left on 1 Gohm to
#     VSS): char/lscheck.tcl at tt_25 must fail on that corner's function/current results;
#  2. the typ Liberty with pin A's related_power_pin removed from lsup_hv_1: char/lslib.tcl check.
set -u
cd "$(dirname "$0")/.."
D=build/damage_ls; rm -rf $D; mkdir -p $D
make -s build/cells/dotaper_lsup_hv_1/pex.spice > $D/make.log 2>&1
# MP2: the pMOS of W 0.6 um, L 2 um; its drain (XB) and gate (X) name MN5 (nMOS, drain XB, gate X)
mp2() { grep -m1 'sg13_hv_pmos.* w=0.6u l=2u' "$1"; }
c=dotaper_lsup_hv_1; n=${c}_gcut
line=$(mp2 build/cells/$c/pex.spice)
if [ -z "$line" ]; then echo "FAIL damage ls gate cut: no MP2 (W 0.6u L 2u pMOS) in build/cells/$c/pex.spice"
else
    read -r inst d g s b rest <<<"$line"
    sed "s/\b$c\b/$n/" build/cells/$c/pex.spice | awk -v i="$inst" '$1==i { $3="gcut" } /^\.ends/ { print "Rgcut gcut VSS 1G" } { print }' > $D/$n.spice
    tclsh char/lscheck.tcl run $n $D/$n.spice tt_25 $D/$n > $D/$n.log 2>&1
    out=$(tclsh char/lscheck.tcl check $n $D/$n/tt_25.dat 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "^LSCHECK $n: FAIL.*tt_25: " <<<"$out"; then echo "PASS damage ls cross-coupled gate cut ($n) caught: ${out:0:220}"
    else echo "FAIL damage ls cross-coupled gate cut ($n) NOT caught (rc=$rc): ${out:0:220}"; fi
fi
lib=lib/$(tclsh char/lslib.tcl libname typ).lib
awk 'BEGIN{c=0} /cell \(dotaper_lsup_hv_1\)/ {c=1} c && /related_power_pin/ && !done { done=1; next } { print }' $lib > $D/norelpwr.lib
out=$(tclsh char/lslib.tcl check $D/norelpwr.lib 2>&1); rc=$?
if [ $rc -ne 0 ] && grep -q "^FAIL.*dotaper_lsup_hv_1: pin A: related_power_pin missing" <<<"$out"; then echo "PASS damage ls Liberty without related_power_pin caught: ${out:0:200}"
else echo "FAIL damage ls Liberty without related_power_pin NOT caught (rc=$rc): ${out:0:200}"; fi
