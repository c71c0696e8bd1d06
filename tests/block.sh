#!/bin/bash
# Block sign-off (issue 5): runs `make block` and prints one PASS/FAIL line per step.
cd "$(dirname "$0")/.." || exit 1
if grep -q '^include flow/block/block.mk' Makefile; then MK=(make); else MK=(make -f Makefile -f flow/block/block.mk); fi
# every stamp is a goal (-k): make names each one it could not remake, and a stale stamp
# of an earlier run is not taken for a pass (every block recipe removes its stamp first)
B=build/block
mkdir -p build; "${MK[@]}" -k -s $B/pnr.ok $B/drc.ok $B/lvs.ok $B/vddl.ok $B/sta.ok block > build/block.make.log 2>&1; rc=$?
chk() { if [ -f "$B/$2" ] && ! grep -Fq "Target '$B/$2' not remade because of errors." build/block.make.log; then echo "PASS [feature library.block] block $1: $(tail -1 "$B/$3" 2>/dev/null)"; else echo "FAIL [feature library.block] block $1 (see $B/$3, build/block.make.log)"; fi; }
chk "route (0 DRVs, taps)" pnr.ok pnr.facts
chk drc drc.ok drc.ok.log
chk lvs lvs.ok lvs.ok.log
chk "vddl (second supply)" vddl.ok vddl.ok.log
chk "sta typ+slow" sta.ok sta.log
if [ $rc = 0 ] && [ -f build/docs/block.md ] && [ -f $B/block.png ]; then echo "PASS block report+png"; else echo "FAIL block make (rc=$rc, see build/block.make.log)"; fi
