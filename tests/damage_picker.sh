#!/usr/bin/env bash
# Picker damage tests (same PASS/FAIL line format as tests/damage.sh): each breaks one
# thing and passes only if the matching check fails naming the case.
#  - verify with T_max below the chain's delay, A_max below its area, a Cin it does not have
#  - the realised-chain search with its descent removed, against the exhaustive search
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
ks=(tmax amax cin)
# one line per verify damage, one for the search without descent
plan $((${#ks[@]} + 1))
c=tests/cases/picker/r300_tmax
mkdir -p build/damage_picker
for k in "${ks[@]}"; do
    case $k in tmax) want="extracted delay above T_max";; amax) want="area above A_max";; cin) want="extracted Cin";; esac
    out=$(tclsh tests/damage_picker.tcl $c $k 2>&1); rc=$?
    if [ $rc = 1 ] && printf '%s' "$out" | grep -q "^FAIL damaged_r300_tmax_$k .*$want"; then echo "PASS damage picker $k: verify fails damaged_r300_tmax_$k ($want)"
    else echo "FAIL damage picker $k: verify did not catch it (rc=$rc: $(printf '%s' "$out" | tail -n 1 | cut -c1-200))"; fi
done
cat > build/damage_picker/nodescent.tcl <<'TCL'
proc pick::descend_area {F c cl tmax} { return $c }
proc pick::descend_delay {F c cl budget} { return $c }
TCL
out=$(PICK_DAMAGE=build/damage_picker/nodescent.tcl tclsh tests/picker_exhaustive.tcl 2>&1); rc=$?
if [ $rc != 0 ] && printf '%s' "$out" | grep -q "^FAIL picker exhaustive: Cin="; then echo "PASS damage picker search: exhaustive check catches a search without descent"
else echo "FAIL damage picker search: not caught (rc=$rc)"; fi
closing
