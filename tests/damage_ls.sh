#!/usr/bin/env bash
# Damage tests for the level-shifter checks (issue 15), each on a copy (build/damage_ls), each
# must FAIL naming the damaged cell:
#  1. lsup_hv_1 with one gate of the cross-coupled pair cut (MP2's gate off X, left on 1 Gohm to
#     VSS): char/lscheck.tcl at tt_25 must fail on that corner's function/current results;
#  2. the typ Liberty with pin A's related_power_pin removed from lsup_hv_1: char/lslib.tcl check.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
lx=(220 1.0105 0.9895 1.0095 0.9905)   # 5. leakage scale factors
mx=(1.06 0.94)                          # 6. max_transition scale factors
# one line each: 1., 2., 3. (check and ipmissing: two), 4., 5. per factor, 6. per factor, 7.
plan $(( 1 + 1 + 2 + 1 + ${#lx[@]} + ${#mx[@]} + 1 ))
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
# ---- issue 23: each damaged copy must FAIL naming the damaged cell ----
# 3. internal_power removed from lsup_hv_4 (typ): char/lslib.tcl check and ipmissing
awk 'BEGIN{c=0} /^  cell \(dotaper_lsup_hv_4\)/ {c=1} /^  cell \(/ && !/dotaper_lsup_hv_4/ {c=0}
     c && /^      internal_power \(\) \{/ {skip=1} skip { if ($0 ~ /^      \}$/) { skip=0 }; next } { print }' $lib > $D/noipower.lib
out=$(tclsh char/lslib.tcl check $D/noipower.lib 2>&1); rc=$?
if [ $rc -ne 0 ] && grep -q "^FAIL.*dotaper_lsup_hv_4: arc A->Y without internal_power" <<<"$out"; then echo "PASS damage ls Liberty without internal_power caught: ${out:0:200}"
else echo "FAIL damage ls Liberty without internal_power (dotaper_lsup_hv_4) NOT caught (rc=$rc): ${out:0:200}"; fi
read -r miss narcs where < <(tclsh char/lslib.tcl ipmissing $D/noipower.lib)
if [ "$miss" = 1 ] && grep -q "dotaper_lsup_hv_4 A->Y" <<<"$where"; then echo "PASS damage ls ipmissing counts the arc: $miss of $narcs ($where)"
else echo "FAIL damage ls ipmissing: '$miss' of '$narcs' ($where), expected 1 (dotaper_lsup_hv_4 A->Y)"; fi
# 4. std_cell_main_rail moved from VDD to VDDL in lsdn_hv_1 (its LEF's Metal1 rail is VDD)
awk 'BEGIN{c=0} /^  cell \(dotaper_lsdn_hv_1\)/ {c=1} /^  cell \(/ && !/dotaper_lsdn_hv_1/ {c=0}
     c && /std_cell_main_rail/ {next} { print } c && /voltage_name : "VDDL";/ { print "      std_cell_main_rail : true;" }' $lib > $D/mainrail.lib
out=$(tclsh char/lslib.tcl check $D/mainrail.lib 2>&1); rc=$?
if [ $rc -ne 0 ] && grep -q "^FAIL.*dotaper_lsdn_hv_1: std_cell_main_rail 'VDDL', the LEF's Metal1 rail is VDD" <<<"$out"; then echo "PASS damage ls std_cell_main_rail on VDDL caught: ${out:0:200}"
else echo "FAIL damage ls std_cell_main_rail on VDDL (dotaper_lsdn_hv_1) NOT caught (rc=$rc): ${out:0:200}"; fi
# 5. leakage of lsdn_hv_1 scaled: x220 (the former windowed value), just past (+/-) and just inside
#    the leakcheck tolerance (1 %): past fails naming the cell, inside passes
dats=(); for c in dotaper_lsdn_hv_1 dotaper_lsdn_hv_4 dotaper_lsup_hv_1 dotaper_lsup_hv_4; do dats+=(build/ls/$c/tt_25.dat); done
for x in "${lx[@]}"; do
    awk -v x=$x 'BEGIN{c=0} /^  cell \(dotaper_lsdn_hv_1\)/ {c=1} /^  cell \(/ && !/dotaper_lsdn_hv_1/ {c=0}
         c && /^      value : / { v=$3; sub(/;/,"",v); printf "      value : %.6g;\n", v*x; next } { print }' $lib > $D/leak.lib
    mkdir -p $D/leak_$x; cp $D/leak.lib $D/leak_$x/$(basename $lib)
    out=$(tclsh char/lslib.tcl leakcheck $D/leak_$x/$(basename $lib) "${dats[@]}" 2>&1); rc=$?
    inside=$(awk -v x=$x 'BEGIN{print (x > 0.99 && x < 1.01) ? 1 : 0}')
    if [ $inside = 0 ]; then
        if [ $rc -ne 0 ] && grep -q "^FAIL \[ls.leakage_dc\] dotaper_lsdn_hv_1 " <<<"$out"; then echo "PASS damage ls leakage x$x caught: $(grep -m1 '^FAIL' <<<"$out" | cut -c1-200)"
        else echo "FAIL damage ls leakage x$x (dotaper_lsdn_hv_1) NOT caught (rc=$rc): $(grep -m1 'lsdn_hv_1' <<<"$out" | cut -c1-200)"; fi
    else
        if [ $rc -eq 0 ]; then echo "PASS ls leakage x$x (inside the tolerance) passes"
        else echo "FAIL ls leakage x$x (dotaper_lsdn_hv_1, inside the tolerance) fails: $(grep -m1 '^FAIL' <<<"$out" | cut -c1-200)"; fi
    fi
done
# 6. A's max_transition of lsup_hv_1 (its drive limit) 6 % too high and 6 % too low: the
#    simulation (switch through 0.97 R, stall through 1.03 R) must fail on each side
for x in "${mx[@]}"; do
    awk -v x=$x 'BEGIN{c=0;p=0} /^  cell \(dotaper_lsup_hv_1\)/ {c=1} /^  cell \(/ && !/dotaper_lsup_hv_1/ {c=0}
         c && /^    pin \(A\)/ {p=1} c && /^    pin \(Y\)/ {p=0}
         c && p && /^      max_transition : / { v=$3; sub(/;/,"",v); printf "      max_transition : %.6g;\n", v*x; next } { print }' $lib > $D/mt_$x.lib
    mkdir -p $D/mt$x; cp $D/mt_$x.lib $D/mt$x/$(basename $lib)
    out=$(tclsh char/lslib.tcl drivecheck dotaper_lsup_hv_1 build/cells/dotaper_lsup_hv_1/pex.spice $D/mt$x/$(basename $lib) $D/drive_$x 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "^FAIL \[ls.drive_limit\] dotaper_lsup_hv_1 typ" <<<"$out"; then echo "PASS damage ls A max_transition x$x caught: ${out:0:220}"
    else echo "FAIL damage ls A max_transition x$x (dotaper_lsup_hv_1) NOT caught (rc=$rc): ${out:0:220}"; fi
done
# 7. a settled leakage 10 % off its DC value (char/lscheck.tcl check, dctol 5 %)
c=dotaper_lsdn_hv_1
if [ -f build/ls/$c/tt_25.dat ]; then
    tclsh /dev/stdin build/ls/$c/tt_25.dat $D/settled.dat <<'TCL'
lassign $argv in out
set f [open $in]; set d [read $f]; close $f
set dc [dict get $d dc]; dict set dc os0_lo_h [expr {[dict get $dc os0_lo_h]*1.1}]; dict set d dc $dc
set f [open $out w]; puts $f $d; close $f
TCL
    out=$(tclsh char/lscheck.tcl check $c $D/settled.dat 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "^LSCHECK $c: FAIL.*tt_25: .*DC leakage .* apart" <<<"$out"; then echo "PASS damage ls settled leakage 10 % off DC caught ($c): ${out:0:220}"
    else echo "FAIL damage ls settled leakage 10 % off DC ($c) NOT caught (rc=$rc): ${out:0:220}"; fi
else echo "FAIL damage ls settled leakage: no build/ls/$c/tt_25.dat"; fi
closing
