#!/usr/bin/env bash
# Issue 52's question for every gate that takes its list of items from one of its inputs: an input
# short by whole items must fail, naming them, not shrink the check. Each case below cuts whole items
# out of a copy of one input (never the committed file) and the gate must fail naming one of them:
#  - verilog/vlimits.tcl: Liberty files of 3 cells (the case c-vdelay-partial-lib);
#  - flow/figures.tcl: a typ Liberty without nand2_hv_1 (a count figure over the Liberty is not
#    measured rather than counted over fewer cells);
#  - flow/block/cells.tcl: a LEF without inv_hv_2 (held against cells/);
#  - flow/orfs/mapcheck.tcl: a typ Liberty without the latch (the stub stands in only for a cell
#    the library does not have);
#  - char/lefcheck.py: the same short LEF, with the cells of cells/ named;
#  - char/gridcheck.tcl: the three corner Liberty files all without dly_hv_4;
#  - char/lslib.tcl check and leakcheck: a typ level-shifter Liberty without lsdn_hv_4;
#  - indep/check.tcl: nand2_hv_1's leakage states and its output's function removed (held against
#    its truth table).
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
plan 9
D=build/short_inputs; rm -rf $D; mkdir -p $D
TL=lib/dotaper_hv_typ_3p30V_25C.lib; SL=lib/dotaper_hv_slow_3p00V_125C.lib; FL=lib/dotaper_hv_fast_3p60V_m40C.lib
cutcell() { # LIB CELL OUT: the Liberty without CELL
    awk -v c="$2" '$0 ~ "^  cell \\(" c "\\)" {skip = 1} skip && /^  }$/ {skip = 0; next} !skip { print }' "$1" > "$3"; }
verdict() { # what ok-regexp output rc
    if [ "$4" != 0 ] && grep -q "$2" <<<"$3"; then echo "PASS short input: $1 fails: $(grep -m1 "$2" <<<"$3" | cut -c1-170)"
    else echo "FAIL short input: $1 NOT caught (rc=$4): $(tail -n 1 <<<"$3" | cut -c1-170)"; fi; }
F=tests/fixtures/c-vdelay-partial-lib
out=$(tclsh verilog/vlimits.tcl lib/dotaper_hv.v $F/three_cells_typ.lib $F/three_cells_slow.lib $D/vl 2>&1); rc=$?
verdict "vlimits with Liberty files of 3 cells" "^FAIL vlimits dotaper_dfrbp_hv_1 typ: the model has timing checks, the typ Liberty no limit" "$out" $rc
# figures: a tree whose lib/ holds the cut typ Liberty (flow/ copied: the script finds its root by its own place)
T=$D/tree; mkdir -p $T/lib; cp -r flow $T/; for x in $(ls); do [ -e $T/$x ] || ln -s "$PWD/$x" $T/$x; done
cp lib/*.lib lib/*.lef $T/lib/; cutcell $TL dotaper_nand2_hv_1 $T/lib/$(basename $TL); rm -f $T/lib/*.gz
out=$(FIGURE_DIR=$D/fig tclsh $T/flow/figures.tcl 2>&1)
if grep -q "^figure leakage.negative_count: not measured (.*lacks 1 cells of cells/: dotaper_nand2_hv_1" <<<"$out" && [ ! -f $D/fig/leakage.negative_count.tsv ]; then
    echo "PASS short input: figures with a typ Liberty without nand2_hv_1: $(grep -m1 '^figure leakage.negative_count' <<<"$out" | cut -c1-170)"
else echo "FAIL short input: figures with a typ Liberty without nand2_hv_1 still measured: $(grep -m1 '^figure leakage.negative_count' <<<"$out" | cut -c1-170)"; fi
awk '/^MACRO dotaper_inv_hv_2$/ {skip = 1} skip && /^END dotaper_inv_hv_2$/ {skip = 0; next} !skip { print }' lib/dotaper_hv.lef > $D/short.lef
if [ -f build/block/block.def ]; then out=$(tclsh flow/block/cells.tcl build/block/block.def $D/short.lef cells 2>&1); rc=$?
else out="no build/block/block.def"; rc=0; fi
verdict "block cells with a LEF without inv_hv_2" "^FAIL block every cell: 1 cells of cells have no MACRO .*dotaper_inv_hv_2" "$out" $rc
cutcell $TL dotaper_dlhq_hv_1 $D/nolatch.lib
out=$(LIB=$D/nolatch.lib PLAT=flow/orfs CASE=tests/cases/orfs/maps yosys -q -c flow/orfs/mapcheck.tcl 2>&1); rc=$?
verdict "the latch map with a Liberty without the latch" "MAPCHECK FAIL: .* lacks dotaper_dlhq_hv_1" "$out" $rc
out=$($PYTHON_EXE char/lefcheck.py $D/short.lef build/cells $(ls cells) 2>&1); rc=$?
verdict "lef-vs-layout with a LEF without inv_hv_2" "^FAIL lef-vs-layout dotaper_inv_hv_2: no MACRO" "$out" $rc
for f in $TL $SL $FL; do cutcell $f dotaper_dly_hv_4 $D/$(basename $f); done
out=$(tclsh char/gridcheck.tcl $D/$(basename $TL) $D/$(basename $SL) $D/$(basename $FL) 2>&1); rc=$?
verdict "grids with three corners all without dly_hv_4" "^FAIL grid dotaper_dly_hv_4: in none of the 3" "$out" $rc
LT=lib/$(tclsh char/lslib.tcl libname typ).lib; cutcell $LT dotaper_lsdn_hv_4 $D/ls_short.lib; cp $D/ls_short.lib $D/$(basename $LT)
out=$(tclsh char/lslib.tcl check $D/$(basename $LT) 2>&1); rc=$?
verdict "the level-shifter check with a typ Liberty without lsdn_hv_4" "dotaper_lsdn_hv_4: a level shifter of cells/, not in the file" "$out" $rc
dats=(); for c in $(ls cells | grep '^dotaper_ls'); do dats+=(build/ls/$c/tt_25.dat); done
out=$(tclsh char/lslib.tcl leakcheck $D/$(basename $LT) "${dats[@]}" 2>&1); rc=$?
verdict "the level-shifter leakage check with a typ Liberty without lsdn_hv_4" "^FAIL \[ls.leakage_dc\] dotaper_lsdn_hv_4 .*no cell in the file" "$out" $rc
awk '/^  cell \(dotaper_nand2_hv_1\)/ {c = 1} c && /^    leakage_power \(\) \{/ {skip = 1} skip { if ($0 ~ /^    }$/) skip = 0; next }
     c && /function : / {next} c && /^  }$/ {c = 0} { print }' $TL > $D/nand2_noleak.lib
out=$(tclsh indep/indep.tcl check $D/nand2_noleak.lib dotaper_nand2_hv_1 typ build/indep/typ/dotaper_nand2_hv_1.meas 2>&1); rc=$?
if [ $rc = 1 ] && grep -q "^FAIL leakage_states dotaper_nand2_hv_1 typ 4 input vectors.*: lib 0 states bench 4 uncovered" <<<"$out" && grep -q "^FAIL function dotaper_nand2_hv_1 typ Y: .*no function" <<<"$out"; then
    echo "PASS short input: the bench check with nand2_hv_1's leakage states and function removed fails on both"
else echo "FAIL short input: the bench check with nand2_hv_1's leakage states and function removed (rc=$rc): $(grep '^FAIL' <<<"$out" | head -2 | tr '\n' ' ' | cut -c1-200)"; fi
closing
