#!/usr/bin/env bash
# LVS damages of issue 43, each checked with the project's two LVS steps (flow/lvs.tcl: netgen with
# the kit setup, whose MOS tolerance is w 0.01 and l 0.01, and the schematic's port order against
# the Verilog model; flow/klvs.py: the kit's KLayout deck, exact):
#  - tests/fixtures/c-lvs-inv-damages (a copy of ../shared/cases/c-lvs-inv-damages): inv_hv_1's schematic with the nMOS w
#    +1.1 % / +0.9 %, the pMOS l +1.1 % / +0.9 %, and two ports swapped in its .subckt line;
#  - the same edits made here on a second cell (nand2_hv_1's first device, its A and B ports).
# Expected: just past the tolerance both steps fail; just inside it netgen (the step whose tolerance
# it is) matches and the exact kit deck fails; ports swapped: netgen fails (port order), the kit deck
# matches (it pairs pins by name). One line per case and step.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
F=tests/fixtures/c-lvs-inv-damages; D=build/lvs_cases; rm -rf $D; mkdir -p $D
V="lib/dotaper_hv.v lib/dotaper_ls_hv.v"
TAP=dotaper_tap_hv
# cell|copy|expected netgen|expected kit
cases=()
for f in w_past:FAIL:FAIL w_in:PASS:FAIL l_past:FAIL:FAIL l_in:PASS:FAIL portswap:FAIL:PASS; do
    IFS=: read -r n g k <<<"$f"; cases+=("dotaper_inv_hv_1|$F/$n.cdl|$g|$k")
done
# the second cell: its first M line's w or l scaled, or its first two ports swapped
c2=dotaper_nand2_hv_1; S=cells/$c2/$c2.cdl
scale() {  # key factor out: the first device line's w= or l= times factor (6 significant digits)
    awk -v key="$1" -v k="$2" 'BEGIN { IGNORECASE = 1 } !done && /^[MX]/ {
        for (i = 1; i <= NF; i++) if (tolower($i) ~ "^" key "=") { split($i, a, "="); v = a[2]; u = v; sub(/[0-9.eE+-]+/, "", u); sub(/[a-zA-Z]+$/, "", v)
            $i = a[1] "=" sprintf("%.6g", v * k) u; done = 1 } } { print }' $S > $3
}
scale w 1.011 $D/${c2}_w_past.cdl; scale w 1.009 $D/${c2}_w_in.cdl; scale l 1.011 $D/${c2}_l_past.cdl; scale l 1.009 $D/${c2}_l_in.cdl
awk 'BEGIN { IGNORECASE = 1 } !done && /^\.subckt/ { t = $3; $3 = $4; $4 = t; done = 1 } { print }' $S > $D/${c2}_portswap.cdl
for f in w_past:FAIL:FAIL w_in:PASS:FAIL l_past:FAIL:FAIL l_in:PASS:FAIL portswap:FAIL:PASS; do
    IFS=: read -r n g k <<<"$f"; cases+=("$c2|$D/${c2}_$n.cdl|$g|$k")
done
plan $(( 2 * ${#cases[@]} ))
for c in "${cases[@]}"; do
    IFS='|' read -r cell cdl wg wk <<<"$c"
    n=$(basename $cdl .cdl); o=$D/$n; mkdir -p $o
    if cmp -s $cdl cells/$cell/$cell.cdl || [ ! -s $cdl ]; then
        echo "FAIL lvs case $n ($cell): the copy is unchanged or empty, netgen not run"; echo "FAIL lvs case $n ($cell): the copy is unchanged or empty, kit LVS not run"; continue
    fi
    out=$(tclsh flow/lvs.tcl $cell build/cells/$cell/lvs.spice $cdl $o/lvs.rpt $V 2>&1); rc=$?
    got=$([ $rc = 0 ] && echo PASS || echo FAIL)
    if [ "$got" = "$wg" ] && { [ $rc -le 1 ] && [ -n "$out" ]; }; then echo "PASS lvs case $n ($cell) netgen: $([ $got = PASS ] && echo matches || echo fails) as expected: $(tail -n 1 <<<"$out" | cut -c1-160)"
    else echo "FAIL lvs case $n ($cell) netgen: expected ${wg,,}, got rc=$rc: $(tail -n 1 <<<"$out" | cut -c1-160)"; fi
    out=$($PYTHON_EXE flow/klvs.py cell $cell build/cells/$cell/cell.gds build/cells/$TAP/cell.gds $cdl cells/$TAP/$TAP.cdl $o/klvs 2>&1); rc=$?
    got=$([ $rc = 0 ] && echo PASS || echo FAIL)
    if [ "$got" = "$wk" ] && grep -q "^KLVS " <<<"$out"; then echo "PASS lvs case $n ($cell) kit KLayout: $([ $got = PASS ] && echo matches || echo fails) as expected: $(grep '^KLVS ' <<<"$out" | tail -n 1 | cut -c1-160)"
    else echo "FAIL lvs case $n ($cell) kit KLayout: expected ${wk,,}, got rc=$rc: $(tail -n 1 <<<"$out" | cut -c1-160)"; fi
done
closing
