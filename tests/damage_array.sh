#!/usr/bin/env bash
# Damage test of the abutment-array check (build/array/drc.ok: flow/array.py, flow/drc.py --cells):
# a small array of real cells (tap, nand2_hv_1, inv_hv_1, buf_hv_1) must be clean, and the same
# array with a copy of nand2_hv_1 carrying a 0.10 um Metal3 square (M3.a: 0.20 um) must fail
# naming that cell. PASS/FAIL lines as tests/damage.sh.
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# the undamaged array clean, the damaged one caught
plan 2
D=build/damage_array; rm -rf $D; mkdir -p $D/dotaper_nand2_hv_1
B=build/cells; cell=dotaper_nand2_hv_1
others="$B/dotaper_inv_hv_1/cell.gds $B/dotaper_buf_hv_1/cell.gds"
missing=""
for g in $B/dotaper_tap_hv/cell.gds $B/$cell/cell.gds $others; do [ -f $g ] || missing="$missing $g"; done
if [ -n "$missing" ]; then
    for w in "undamaged small array clean" "0.10 um Metal3 square in $cell caught"; do
        echo "FAIL damage array ($w): not built (make cells):$missing"; done
else
    $PYTHON_EXE - $B/$cell/cell.gds $D/$cell/cell.gds <<'PY' > $D/damage.log 2>&1
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
ly.top_cell().shapes(ly.layer(30, 0)).insert(db.DBox(1.00, 2.00, 1.10, 2.10))
ly.write(sys.argv[2])
PY
    # run NAME CELLGDS: the small array around CELLGDS and its DRC verdict line
    run() { mkdir -p $D/$1
        $PYTHON_EXE flow/array.py $D/$1/array.gds $B/dotaper_tap_hv/cell.gds $2 $others > $D/$1/array.log 2>&1
        $PYTHON_EXE flow/drc.py dotaper_array $D/$1/array.gds $D/$1/drc --cells $D/$1/array.cells 2>&1 | tail -n 1; }
    ok=$(run clean $B/$cell/cell.gds)
    case "$ok" in *": clean") echo "PASS damage array: undamaged small array clean ($ok)";;
                  *) echo "FAIL damage array: undamaged small array not clean: $ok";; esac
    bad=$(run metal3 $D/$cell/cell.gds)
    if grep -q "FAIL.*$cell" <<<"$bad"; then echo "PASS damage array: 0.10 um Metal3 square in $cell caught: $bad"
    else echo "FAIL damage array: 0.10 um Metal3 square in $cell NOT caught: $bad"; fi
fi
closing
