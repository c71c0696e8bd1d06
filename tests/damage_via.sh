#!/usr/bin/env bash
# Chain GDS damage test (same PASS/FAIL line format as tests/damage.sh): chains drawn with
# 0.19 um Via1 contacts (no cut in the GDS) must fail verify's kit LVS on chain.gds naming
# the chain, folded (picker verify, layout/chain_fold.tcl) and unfolded (study, layout/chain.tcl).
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
ks=("80 damvia_fold" "- damvia_flat")
plan ${#ks[@]}   # one line per chain
rm -rf build/damage_via; mkdir -p build/damage_via
for k in "${ks[@]}"; do
    set -- $k
    out=$(tclsh tests/damage_via.tcl $1 $2 2 8 2>&1); rc=$?
    if [ $rc = 1 ] && printf '%s' "$out" | grep -q "^FAIL $2: kit LVS on chain.gds: KLVS $2: FAIL"; then
        echo "PASS damage via $2: verify's kit LVS fails $2 drawn with 0.19 um vias"
    else echo "FAIL damage via $2: not caught (rc=$rc: $(printf '%s' "$out" | tail -n 1 | cut -c1-200))"; fi
done
closing
