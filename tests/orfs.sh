#!/usr/bin/env bash
# ORFS on the Dotaper platform (issue 14, flow/orfs/orfs.mk): the platform is built from the
# committed sources, ORFS runs synth..finish on tests/cases/orfs/cmp8, and the routed result is
# checked: platform check (tracks, site, followpins, fill, taps), kit DRC of the merged GDS,
# netgen LVS against the routed netlist, and the routed netlist proven equal to the RTL.
# Then tests/damage_orfs.sh breaks platform copies. One PASS/FAIL line per check.
set -u
cd "$(dirname "$0")/.."
J=${JOBS:-$(nproc)}
O=build/orfs/cmp8
mkdir -p build
make -k -j"$J" $O/orfs.ok $O/plat.ok $O/drc.ok $O/lvs.ok $O/equiv.ok > build/orfs.make.log 2>&1
chk() { # name stamp log
    if [ -f "$O/$2" ] && ! grep -Fq "Target '$O/$2' not remade because of errors." build/orfs.make.log; then
        echo "PASS orfs cmp8 $1: $(grep -v '^\s*$' "$3" 2>/dev/null | tail -n 1)"
    else echo "FAIL orfs cmp8 $1 (see $3, build/orfs.make.log)"; fi
}
chk "synth..finish, GDS merged" orfs.ok $O/orfs.run.log
chk platform plat.ok $O/plat.ok.log
chk "kit DRC" drc.ok $O/drc.ok.log
chk "LVS (netgen, routed netlist)" lvs.ok $O/lvs.ok.log
chk "routed netlist = RTL" equiv.ok $O/equiv.ok.log
# synthesis used the platform's tie cells (constant id output) and the logic cells
v=$O/results/dotaper_hv/cmp8/base/6_final.v
if [ -f $O/orfs.ok ] && grep -q dotaper_tiehi_hv $v && grep -q dotaper_tielo_hv $v && grep -Eq "dotaper_(nand|nor|a21oi|o21ai)" $v; then
    echo "PASS orfs cmp8 cells: tie cells and NAND/NOR/AOI/OAI in the routed netlist"
else echo "FAIL orfs cmp8 cells: no tie or logic cells in $v"; fi
bash tests/damage_orfs.sh 2>&1
