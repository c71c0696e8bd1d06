#!/usr/bin/env bash
# Damage tests for the kit-copy check (flow/kitxor.py): a kit cell pasted (tests/kitpaste.py)
# into a copy of one of our built cells under build/damage_kitxor (never committed):
#   (a) at the origin, (b) mirrored and moved by 15 nm in x and -10 nm in y from the aligned
#   place, (c) rotated 180 degrees at an offset off the 5 nm grid;
# once with sg13g2_inv_1 and once with sg13g2_dfrbp_1; and (d) an edited copy: sg13g2_inv_1
# without its input Metal1 pad (4 % of its Metal1 area), beside our shapes: C = 0.959 >= 0.85. One run of the
# check over the seven; each must make it FAIL naming the damaged cell and the kit cell with
# the expected C.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
D=build/damage_kitxor; rm -rf $D; mkdir -p $D
B=build/cells
# name host kitcell orientation dx dy (nm) expected-C [shape left out]
CASES="dotaper_nand2_hv_1_kinv_a dotaper_nand2_hv_1 sg13g2_inv_1 R0 0 0 1.000
dotaper_inv_hv_4_kinv_b dotaper_inv_hv_4 sg13g2_inv_1 MY 1455 -10 1.000
dotaper_inv_hv_4_kinv_c dotaper_inv_hv_4 sg13g2_inv_1 R180 2883 4617 1.000
dotaper_nand2_hv_1_kdff_a dotaper_nand2_hv_1 sg13g2_dfrbp_1 R0 0 0 1.000
dotaper_inv_hv_4_kdff_b dotaper_inv_hv_4 sg13g2_dfrbp_1 MX 15 3770 1.000
dotaper_inv_hv_4_kdff_c dotaper_inv_hv_4 sg13g2_dfrbp_1 R180 13923 3787 1.000
dotaper_inv_hv_4_kinv_d dotaper_inv_hv_4 sg13g2_inv_1 MX 4323 3767 0.959 8/0:400,1700"
mapfile -t cases <<<"$CASES"
plan ${#cases[@]}   # one line per case: caught, not caught, or its copy not built
declare -A nobuild=()
for x in "${cases[@]}"; do
    read -r n host kc o dx dy C drop <<<"$x"
    $PYTHON_EXE tests/kitpaste.py $B/$host/cell.gds $n sg13g2_stdcell $kc $o $dx $dy $D/$n.gds $drop > $D/$n.log 2>&1 \
        || nobuild[$n]=1
done
$PYTHON_EXE flow/kitxor.py $D/*.gds > $D/kitxor.log 2>&1; rc=$?
last=$(tail -n 1 $D/kitxor.log)
for x in "${cases[@]}"; do
    read -r n host kc o dx dy C drop <<<"$x"
    hit=$(tr ';' '\n' <<<"$last" | grep -o "$n contains $kc ([^)]*) C=$C" | head -n 1)
    if [ -n "${nobuild[$n]:-}" ]; then echo "FAIL [fault kit_copy_moved] damage kit copy $n: could not build it from $B/$host/cell.gds (see $D/$n.log)"
    elif [ $rc = 1 ] && [ -n "$hit" ]; then
        echo "PASS [fault kit_copy_moved] damage kit copy ($kc $o at $dx,$dy nm${drop:+ without its shape at $drop} in a copy of $host) caught: KITXOR FAIL $hit"
    else echo "FAIL [fault kit_copy_moved] damage kit copy $n ($kc $o at $dx,$dy nm) NOT caught (rc=$rc, see $D/kitxor.log): ${last:0:200}"; fi
done
closing
