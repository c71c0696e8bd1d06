#!/usr/bin/env bash
# Checks of docs/benchmarks.md (issue 4): committed page equals the regenerated one; every
# cell of cells/ has a row; kit comparison rows for inv, buf, mux2; delay-cell rows; no empty numbers.
# Every check is judged on the regenerated page; when the generator fails (or writes no page),
# each check prints its FAIL line naming the generator's error.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
ok()  { echo "PASS $*"; }
bad() { echo "FAIL $*"; }
P=docs/benchmarks.md
G=build/benchtable/regen/benchmarks.md
kits=(inv_1 inv_2 inv_4 inv_8 inv_16 buf_1 buf_2 buf_4 buf_8 buf_16 mux2_1)
dcells=($(ls cells | grep -E '^dotaper_(dly_hv_|dlygate_hv)') sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1)
# committed page, every cell's row, one per kit cell, area-aim marks, one per delay cell, nan/inf/zero
plan $((1 + 1 + ${#kits[@]} + 1 + ${#dcells[@]} + 1))
rm -f "$G"
gen=""
if ! out=$(tclsh char/bench_table.tcl "$G" build/benchtable/regen 2>&1); then gen="generator failed: $(echo "$out" | tail -n 1)"
elif [ ! -f "$G" ]; then gen="the generator wrote no $G"; fi
# nogen WHAT: the check WHAT fails (one FAIL line) when the page was not regenerated; else returns 1
nogen() { [ -n "$gen" ] && bad "benchtable: $1: $gen"; }
if nogen "$P against the regenerated page"; then :
elif [ ! -f "$P" ]; then bad "benchtable: $P missing"
elif cmp -s "$P" "$G"; then ok "benchtable: $P equals regenerated"
else bad "benchtable: $P differs from regenerated ($G), first difference: $(diff "$P" "$G" | grep -m1 '^[<>]')"; fi
# every cell of cells/ in the all-cells table, with its area
if ! nogen "every cell of cells/ has a row with its area"; then
    miss=""
    for d in cells/*/; do c=$(basename "$d")
        # level shifters: area in docs/levelshift.md (their Liberty is lib/dotaper_ls_hv_*.lib)
        case $c in dotaper_lsup_*|dotaper_lsdn_*) continue;; esac
        grep -Eq "^\| $c \| [a-z]+ \| [0-9]+\.[0-9]+ \|" "$G" || miss="$miss $c"
    done
    [ -z "$miss" ] && ok "benchtable: every cell of cells/ has a row with its area" || bad "benchtable: cells without a row:$miss"
fi
# kit comparison rows with numeric ratios for inv, buf, mux2
for k in "${kits[@]}"; do
    nogen "comparison row for sg13g2_$k" && continue
    grep -Eq "\| sg13g2_$k \| [0-9.]+ / [0-9.]+ \| [0-9]+\.[0-9]+ \|.*\| (met|\*\*not met\*\*) \|$" "$G" \
        && ok "benchtable: comparison row for sg13g2_$k" || bad "benchtable: no comparison row with ratios for sg13g2_$k"
done
# aim marks agree with the printed area ratio
if ! nogen "area-aim marks agree with the ratios"; then
    badaim=$(awk -F'|' '$3 ~ /sg13g2_/ && $11 ~ /met/ { r=$5+0; m=($11 ~ /not met/)?0:1; if ((r<=1.5)!=m) print $2 }' "$G")
    [ -z "$badaim" ] && ok "benchtable: area-aim marks agree with the ratios" || bad "benchtable: area-aim mark wrong for$badaim"
fi
# delay cells and the kit's dlygate4sd
for c in "${dcells[@]}"; do
    nogen "delay row for $c" && continue
    grep -Eq "^\| $c \| (ours|kit), [0-9.]+ V \| [0-9.]+ \| .* \| [0-9.]+ / [0-9.]+ / [0-9.]+ \|" "$G" \
        && ok "benchtable: delay row for $c" || bad "benchtable: no delay row for $c"
done
# no nan/inf or zero delays slipped in
# (nan as a word: cell names such as dotaper_nand2 contain it)
if nogen "no nan, inf or zero delay"; then :
elif grep -Eqi '(^|[^a-z_])nan([^a-z_0-9]|$)|inf[^o]|\| 0\.0 /' "$G"; then bad "benchtable: nan/inf/zero in $G: $(grep -Eim1 '(^|[^a-z_])nan([^a-z_0-9]|$)|inf[^o]|\| 0\.0 /' "$G")"
else ok "benchtable: no nan, inf or zero delay"; fi
closing
