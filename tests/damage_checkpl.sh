#!/usr/bin/env bash
# Damage tests of the level-shifter placement check (flow/block/check_pl.tcl, issue 15): on the
# routed block's database, a VSS Metal2 special wire across one shifter, and one shifter
# mirrored (its VDDL strap off the stripe); check_pl must fail naming that shifter. Needs `make block`.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
cs=(vss flip)
plan ${#cs[@]}   # one line per damage
for c in "${cs[@]}"; do
    if [ ! -f build/block/block.odb ]; then echo "FAIL damage level shifter placement ($c): build/block/block.odb not built (make block)"; continue; fi
    out=$(CASE=$c openroad -exit tests/damage_checkpl.tcl 2>&1); rc=$?
    name=$(grep -m1 "^damage: " <<<"$out" | awk '{print $NF}')
    if [ $rc -ne 0 ] && [ -n "$name" ] && grep -q "PNR FAIL: .*$name" <<<"$out"; then echo "PASS damage level shifter placement ($c) caught: $(grep -m1 'PNR FAIL' <<<"$out" | cut -c1-200)"
    else echo "FAIL damage level shifter placement ($c) NOT caught (rc=$rc): $(tail -n1 <<<"$out" | cut -c1-200)"; fi
done
closing
