#!/usr/bin/env bash
# Damage tests of the independent Liberty bench (issue 23): six damages planted in copies of the
# Liberty (build/damage_indep/) must be caught by `indep/indep.tcl check` from the measurements
# already made (build/indep/<corner>/<cell>.meas; made here when missing), naming the cell;
# an undamaged copy must judge as the original. Details: tests/damage_indep.tcl.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# the measurements the damages use (one check: all there or made here); the damages and their
# control are planned by tests/damage_indep.tcl
plan 1
pairs=("dotaper_nand2_hv_1 typ" "dotaper_nand2_hv_1 slow" "dotaper_nand2_hv_1 fast" "dotaper_inv_hv_1 typ" "dotaper_lsup_hv_1 typ"
       "dotaper_nor2_hv_1 typ" "dotaper_mux2_hv typ")
made=0; failed=""
for ck in "${pairs[@]}"; do
    set -- $ck
    if [ ! -f build/indep/$2/$1.meas ]; then
        mkdir -p build/indep/$2
        if tclsh indep/indep.tcl sim $1 $2 build/indep/$2 > build/indep/$2/$1.log 2>&1 && mv build/indep/$2/$1.$2.meas build/indep/$2/$1.meas; then
            made=$((made + 1))
        else failed="$failed; $1 $2 (build/indep/$2/$1.log)"; fi
    fi
done
if [ -z "$failed" ]; then echo "PASS damage_indep: measurements of the ${#pairs[@]} cells and corners the damages use present ($made simulated here)"
else echo "FAIL damage_indep: simulation failed: ${failed#; }"; fi
FIGURE_DIR=build/damage_indep/figures tclsh tests/damage_indep.tcl; rc=$?
closing
# exit status of tests/damage_indep.tcl: 1 when a damage is missed or it stopped
exit $rc
