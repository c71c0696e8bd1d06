#!/usr/bin/env bash
# Issue 51: the Liberty's cell area against the LEF (flow/area.tcl; stamps build/lib/area_<corner>.ok
# check the committed Liberty files). Cases that must fail, naming the cells:
#  - the case c-lib-area (tests/fixtures/): the typ Liberty with every cell's area halved: 77 cells;
#  - a typ Liberty copy with one cell's area 1e-5 above and one 1e-5 below the LEF's (just past the
#    check's tolerance, 1e-6 relative, on each side; the boundary itself: tests/gates.tcl);
#  - a LEF copy without one MACRO (a Liberty cell with no MACRO) and a Liberty copy without one cell
#    (a MACRO with no cell: the list of cells is never taken from one side alone);
#  - a missing Liberty file: exit 2.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
plan 6
D=build/area_cases; rm -rf $D; mkdir -p $D
T=$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
TL=lib/dotaper_hv_typ_3p30V_25C.lib; LS=lib/dotaper_ls_hv_typ_3p30V_1p20V_25C.lib
run() { TECHLEF=$T LEF=$1 CORNER=typ LIBS="$2" openroad -exit -no_init flow/area.tcl 2>&1 | grep '^\(PASS\|FAIL\|area:\)'; return "${PIPESTATUS[0]}"; }
out=$(run lib/dotaper_hv.lef "tests/fixtures/c-lib-area/dotaper_hv_typ_3p30V_25C.lib.gz $LS"); rc=$?
n=$(grep -c '^FAIL area typ dotaper_.*Liberty area .* LEF SIZE' <<<"$out")
if [ $rc = 1 ] && [ "$n" = 77 ]; then echo "PASS case c-lib-area: all 77 halved cells fail naming them: $(grep -m1 'dotaper_inv_hv_1:' <<<"$out")"
else echo "FAIL case c-lib-area: $n of 77 halved cells named (rc=$rc): $(tail -n 1 <<<"$out")"; fi
# one cell 1e-5 above, another 1e-5 below
awk '/^  cell \(dotaper_inv_hv_1\)/ {c = 1} /^  cell \(dotaper_nand2_hv_1\)/ {c = 2}
     c && /^    area : / { v = $3; sub(/;/, "", v); printf "    area : %.10g;\n", v * (c == 1 ? 1.00001 : 0.99999); c = 0; next } { print }' $TL > $D/pm.lib
out=$(run lib/dotaper_hv.lef "$D/pm.lib $LS"); rc=$?
if [ $rc = 1 ] && grep -q 'FAIL area typ dotaper_inv_hv_1: .*+0.00 %' <<<"$out" && grep -q 'FAIL area typ dotaper_nand2_hv_1: .*-0.00 %' <<<"$out" && [ "$(grep -c '^FAIL area typ dotaper' <<<"$out")" = 2 ]; then
    echo "PASS area 1e-5 above (inv_hv_1) and below (nand2_hv_1) the LEF fail, naming both, and no other cell"
else echo "FAIL area 1e-5 above and below the LEF (rc=$rc): $(grep '^FAIL' <<<"$out" | head -3 | tr '\n' ' ')"; fi
# a LEF without inv_hv_2's MACRO; a Liberty without buf_hv_1
awk '/^MACRO dotaper_inv_hv_2$/ {skip = 1} skip && /^END dotaper_inv_hv_2$/ {skip = 0; next} !skip { print }' lib/dotaper_hv.lef > $D/short.lef
out=$(run $D/short.lef "$TL $LS"); rc=$?
if [ $rc = 1 ] && grep -q '^FAIL area typ dotaper_inv_hv_2: in dotaper_hv_typ_3p30V_25C.lib, no MACRO' <<<"$out"; then echo "PASS area a LEF without one MACRO fails naming the cell"
else echo "FAIL area a LEF without one MACRO (rc=$rc): $(grep -m1 '^FAIL' <<<"$out")"; fi
awk '/^  cell \(dotaper_buf_hv_1\)/ {skip = 1} skip && /^  }$/ {skip = 0; next} !skip { print }' $TL > $D/short.lib
out=$(run lib/dotaper_hv.lef "$D/short.lib $LS"); rc=$?
if [ $rc = 1 ] && grep -q '^FAIL area typ dotaper_buf_hv_1: MACRO of the LEF, no cell' <<<"$out"; then echo "PASS area a Liberty without one cell fails naming the MACRO"
else echo "FAIL area a Liberty without one cell (rc=$rc): $(grep -m1 '^FAIL' <<<"$out")"; fi
out=$(run lib/dotaper_hv.lef "$D/none.lib"); rc=$?
if [ $rc = 2 ] && grep -q "cannot read" <<<"$out"; then echo "PASS area a missing Liberty file: exit 2: $out"; else echo "FAIL area a missing Liberty file (rc=$rc): $out"; fi
# the committed Liberty files of every corner (the stamps' check, run here once more)
bad=""; for k in typ slow fast; do out=$(run lib/dotaper_hv.lef "$(ls lib/dotaper_hv_${k}_*.lib lib/dotaper_ls_hv_${k}_*.lib | tr '\n' ' ')" | sed "s/ typ/ $k/"); [ $? = 0 ] || bad="$bad $k"; done
if [ -z "$bad" ]; then echo "PASS area: the committed Liberty files of typ, slow and fast state every cell's LEF area"; else echo "FAIL area: the committed Liberty files differ from the LEF at:$bad"; fi
closing
