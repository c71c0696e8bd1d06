#!/bin/bash
# Block sign-off (issue 5): runs `make block` and prints one PASS/FAIL line per step.
cd "$(dirname "$0")/.." || exit 1
source tests/verdicts.sh
if grep -q '^include flow/block/block.mk' Makefile; then MK=(make); else MK=(make -f Makefile -f flow/block/block.mk); fi
# the steps: "label|stamp|log" (one verdict each), then one verdict for the report and the png
steps=("route (0 DRVs, taps)|pnr.ok|pnr.facts" "drc|drc.ok|drc.ok.log" "lvs|lvs.ok|lvs.ok.log"
       "vddl (second supply)|vddl.ok|vddl.ok.log" "sta (sign-off spec corners)|sta.ok|sta.log" "every cell (LEF)|cells.ok|cells.ok.log")
plan $((${#steps[@]} + 3))
# every stamp is a goal (-k): make names each one it could not remake, and a stale stamp
# of an earlier run is not taken for a pass (every block recipe removes its stamp first)
B=build/block
goals=(); for s in "${steps[@]}"; do IFS='|' read -r _ st _ <<<"$s"; goals+=($B/$st); done
mkdir -p build; "${MK[@]}" -k -s "${goals[@]}" block > build/block.make.log 2>&1; rc=$?
chk() { if [ -f "$B/$2" ] && ! grep -Fq "Target '$B/$2' not remade because of errors." build/block.make.log; then echo "PASS [feature library.block] block $1: $(tail -1 "$B/$3" 2>/dev/null)"; else echo "FAIL [feature library.block] block $1 (see $B/$3, build/block.make.log)"; fi; }
for s in "${steps[@]}"; do IFS='|' read -r label st log <<<"$s"; chk "$label" "$st" "$log"; done
if [ $rc = 0 ] && [ -f build/docs/block.md ] && [ -f $B/block.png ]; then echo "PASS block report+png"; else echo "FAIL block make (rc=$rc, see build/block.make.log)"; fi
# damage (issue 44): a copy of the routed DEF without its decap fillers must fail the every-cell check
# naming both decap cells
mkdir -p build/damage_block
if [ -f $B/block.def ]; then
    grep -v ' dotaper_decap_hv_' $B/block.def > build/damage_block/nodecap.def
    out=$(tclsh flow/block/cells.tcl build/damage_block/nodecap.def lib/dotaper_hv.lef 2>&1); rc=$?
    if [ $rc = 1 ] && grep -q "^FAIL block every cell: 2 of .*dotaper_decap_hv_16, dotaper_decap_hv_9" <<<"$out"; then echo "PASS damage block without its decap fillers caught: $out"
    else echo "FAIL damage block without its decap fillers NOT caught (rc=$rc): $out"; fi
    # just past the limit: one cell (the antenna diode's one instance) missing
    grep -v ' dotaper_antenna_hv ' $B/block.def > build/damage_block/noant.def
    out=$(tclsh flow/block/cells.tcl build/damage_block/noant.def lib/dotaper_hv.lef 2>&1); rc=$?
    if [ $rc = 1 ] && grep -q "^FAIL block every cell: 1 of .*: dotaper_antenna_hv$" <<<"$out"; then echo "PASS damage block without its one antenna cell caught: $out"
    else echo "FAIL damage block without its one antenna cell NOT caught (rc=$rc): $out"; fi
else for w in "decap fillers" "one antenna cell"; do echo "FAIL damage block without its $w: no $B/block.def"; done; fi
closing
