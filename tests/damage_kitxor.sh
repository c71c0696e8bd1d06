#!/usr/bin/env bash
# Damage tests for the kit-copy check (flow/kitxor.py): a kit cell pasted (tests/kitpaste.py)
# into a copy of one of our built cells under build/damage_kitxor (never committed):
#   (a) at the origin, (b) mirrored and moved by 15 nm in x and -10 nm in y from the aligned
#   place, (c) rotated 180 degrees at an offset off the 5 nm grid;
# once with sg13g2_inv_1 and once with sg13g2_dfrbp_1. One run of the check over the six;
# each must make it FAIL naming the damaged cell and the kit cell with C = 1.000.
set -u
cd "$(dirname "$0")/.."
D=build/damage_kitxor; rm -rf $D; mkdir -p $D
B=build/cells
# name host kitcell orientation dx dy (nm)
CASES="dotaper_nand2_hv_1_kinv_a dotaper_nand2_hv_1 sg13g2_inv_1 R0 0 0
dotaper_inv_hv_4_kinv_b dotaper_inv_hv_4 sg13g2_inv_1 MY 1455 -10
dotaper_inv_hv_4_kinv_c dotaper_inv_hv_4 sg13g2_inv_1 R180 2883 4617
dotaper_nand2_hv_1_kdff_a dotaper_nand2_hv_1 sg13g2_dfrbp_1 R0 0 0
dotaper_inv_hv_4_kdff_b dotaper_inv_hv_4 sg13g2_dfrbp_1 MX 15 3770
dotaper_inv_hv_4_kdff_c dotaper_inv_hv_4 sg13g2_dfrbp_1 R180 13923 3787"
while read -r n host kc o dx dy; do
    $PYTHON_EXE tests/kitpaste.py $B/$host/cell.gds $n sg13g2_stdcell $kc $o $dx $dy $D/$n.gds > $D/$n.log 2>&1 \
        || echo "FAIL damage kit copy $n: could not build it from $B/$host/cell.gds (see $D/$n.log)"
done <<<"$CASES"
$PYTHON_EXE flow/kitxor.py $D/*.gds > $D/kitxor.log 2>&1; rc=$?
last=$(tail -n 1 $D/kitxor.log)
while read -r n host kc o dx dy; do
    hit=$(tr ';' '\n' <<<"$last" | grep -o "$n contains $kc ([^)]*) C=1.000" | head -n 1)
    if [ $rc = 1 ] && [ -n "$hit" ]; then
        echo "PASS damage kit copy ($kc $o at $dx,$dy nm in a copy of $host) caught: KITXOR FAIL $hit"
    else echo "FAIL damage kit copy $n ($kc $o at $dx,$dy nm) NOT caught (rc=$rc, see $D/kitxor.log): ${last:0:200}"; fi
done <<<"$CASES"
