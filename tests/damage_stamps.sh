#!/usr/bin/env bash
# Damage tests of stale stamps (issue 11, item 1). On the built-green tree, a scratch copy of
# the sources needed by one cell's checks and of its build directory (timestamps kept) is made
# in build/damage_stamps/tree; the cell is broken there, never in the committed sources; the
# incremental make of the cell's checks is run as tests/run.sh runs it, and its stamps judged
# by tests/stamps.sh, the judge tests/run.sh uses. Prints PASS/FAIL lines like tests/damage.sh.
#  A. schematic W and truth table changed: the LVS and sim recipes fail; their stamps of the
#     green run must be gone and the runner must FAIL them naming the cell.
#  B. the cell's extraction cannot run (a prerequisite fails, the checks are not re-run): the
#     old stamps are still on disk; the runner must FAIL them naming the cell, not PASS them.
# A case whose set-up fails (not built green first, damage not applied, not green again) prints
# a FAIL line for each of its checks.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
cell=dotaper_inv_hv_1; tap=dotaper_tap_hv
lvsA=(lvs.ok); simA=(sim_typ.ok sim_slow.ok); gone=(lvs.ok sim_typ.ok sim_slow.ok); oldB=(lvs.ok sim_typ.ok sim_slow.ok)
nA=$((${#lvsA[@]} + ${#simA[@]} + ${#gone[@]})); nB=${#oldB[@]}
plan $((nA + nB))
# notrun CASE N MSG: the N checks of case A or B fail, not run
notrun() { local i; for ((i = 1; i <= $2; i++)); do echo "FAIL [fault stale_stamp] damage stamps $1 ($cell), check $i of $2 NOT run: $3"; done; }
S=$PWD/build/damage_stamps; T=$S/tree
rm -rf $S; mkdir -p $T/cells $T/build/cells $T/tests
stamps=$(make -s print-stamps | tr ' ' '\n' | grep "^build/cells/$cell/")
setup=""
for s in $stamps; do [ -e "$s" ] || { setup="$s not built green first (run make checks)"; break; }; done
[ -n "$stamps" ] || setup="make print-stamps names no stamp of $cell"
if [ -n "$setup" ]; then notrun A $nA "$setup"; notrun B $nB "$setup"; fi
if [ -z "$setup" ]; then  # (set-up: the scratch copy, green before damage)
cp -a Makefile flow tech char lib spec $T/
# every folder holding an included .mk (the Makefile must parse in the copy)
for d in $(sed -n 's|^include \(.*\)/[^/]*$|\1|p' Makefile | sort -u); do mkdir -p $T/$(dirname $d); [ -e $T/$d ] || cp -a $d $T/$d; done
cp -a tests/stamps.sh tests/verdicts.sh $T/tests/
cp -a cells/$cell cells/$tap $T/cells/; cp -a build/cells/$cell build/cells/$tap $T/build/cells/
cd $T
# mk LOG: incremental make of the cell's checks, every stamp a goal (as tests/run.sh does)
mk() { make -k -j2 $stamps > $S/$1.make.log 2>&1; echo $? > $S/$1.rc; bash tests/stamps.sh $S/$1.make.log $stamps > $S/$1.judge; }
mk base
if grep -q '^FAIL' $S/base.judge; then setup="scratch copy of $cell not green before damage: $(grep -m1 '^FAIL' $S/base.judge)"; notrun A $nA "$setup"; notrun B $nB "$setup"; fi
fi  # (set-up)
# expect CASE STAMP... : make failed, and each named stamp judged FAIL naming the cell
expect() { local c=$1 what=$2; shift 2; local s l
    for s in "$@"; do
        l=$(grep -E "^(PASS|FAIL) ${s#build/}(:|$)" $S/$c.judge)
        if [ "$(cat $S/$c.rc)" != 0 ] && grep -q "^FAIL .*$cell" <<<"$l"; then echo "PASS [fault stale_stamp] damage $what caught: $l"
        else echo "FAIL [fault stale_stamp] damage $what NOT caught (make rc=$(cat $S/$c.rc)): ${l:-no line for $s}"; fi
    done; }

if [ -z "$setup" ]; then  # (cases A and B, on a green scratch copy)
# A. broken sources of the cell
cdl=cells/$cell/$cell.cdl; tt=cells/$cell/$cell.tt
cp -p $cdl $S/cdl.orig; cp -p $tt $S/tt.orig
sed -i -E '0,/[wW]=1\.1u/s//W=1.0u/' $cdl; sed -i 's/^0 : 1$/0 : 0/' $tt
if cmp -s $cdl $S/cdl.orig || cmp -s $tt $S/tt.orig; then notrun A $nA "damage not applied to $cdl/$tt"
else
    mk a
    expect a "stamps A, schematic W 1.1->1.0 um ($cell): stale lvs.ok" "${lvsA[@]/#/build/cells/$cell/}"
    expect a "stamps A, truth table 0->0 ($cell): stale sim stamp" "${simA[@]/#/build/cells/$cell/}"
    for s in "${gone[@]}"; do
        [ -e build/cells/$cell/$s ] && echo "FAIL [fault stale_stamp] damage stamps A: green-run stamp $cell/$s left after its check failed" \
                                   || echo "PASS [fault stale_stamp] damage stamps A: green-run stamp $cell/$s removed by its failed check"
    done
fi
cp -p $S/cdl.orig $cdl; cp -p $S/tt.orig $tt

# B. the extraction of the cell cannot run; LVS and sim are not re-run, their old stamps stay
mk b0  # green again after A
if grep -q '^FAIL' $S/b0.judge; then notrun B $nB "$cell not green again after A: $(grep -m1 '^FAIL' $S/b0.judge)"
else
    rm -rf build/cells/$cell/ext; echo damaged > build/cells/$cell/ext; touch flow/extract.tcl
    mk b
    present=1; for s in "${oldB[@]}"; do [ -e build/cells/$cell/$s ] || present=0; done
    if [ $present = 1 ]; then
        expect b "stamps B, extraction of $cell failed: old stamp" "${oldB[@]/#/build/cells/$cell/}"
    else notrun B $nB "the old stamps of $cell are not on disk, the case tests nothing ($(grep -v '^PLAN\|^END' $S/b.judge | tr '\n' ' '))"; fi
fi
fi  # (cases A and B)
closing
