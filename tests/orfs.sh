#!/usr/bin/env bash
# ORFS on the Dotaper platform (issue 14, flow/orfs/orfs.mk): the platform is built from the
# committed sources, ORFS runs synth..finish on tests/cases/orfs/cmp8, and the routed result is
# checked: platform check (tracks, site, followpins, fill, taps), kit DRC of the merged GDS,
# netgen LVS against the routed netlist, and the routed netlist proven equal to the RTL.
# Then tests/damage_orfs.sh breaks platform copies. One PASS/FAIL line per check.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# one line per stamp (chk), the cells of the routed netlist, the map check, the damaged map, the
# latch map's use; tests/damage_orfs.sh states its own lines (its PLAN lines add up with these)
stamps=(orfs.ok plat.ok drc.ok lvs.ok equiv.ok sta.ok)
plan $(( ${#stamps[@]} + 1 + 1 + 1 + 1 ))
J=${JOBS:-$(nproc)}
O=build/orfs/cmp8
mkdir -p build
make -k -j"$J" "${stamps[@]/#/$O/}" > build/orfs.make.log 2>&1
chk() { # name stamp log
    if [ -f "$O/$2" ] && ! grep -Fq "Target '$O/$2' not remade because of errors." build/orfs.make.log; then
        echo "PASS [feature orfs.platform] orfs cmp8 $1: $(grep -v '^\s*$' "$3" 2>/dev/null | tail -n 1)"
    else echo "FAIL [feature orfs.platform] orfs cmp8 $1 (see $3, build/orfs.make.log)"; fi
}
declare -A what=([orfs.ok]="synth..finish, GDS merged" [plat.ok]=platform [drc.ok]="kit DRC"
                 [lvs.ok]="LVS (netgen, routed netlist)" [equiv.ok]="routed netlist = RTL"
                 [sta.ok]="OpenSTA at the sign-off spec's corners (issue 49; tests/signoff.sh compares it with the spec)")
declare -A slog=([orfs.ok]=$O/orfs.run.log)
for s in "${stamps[@]}"; do chk "${what[$s]}" $s "${slog[$s]:-$O/$s.log}"; done
# synthesis used the platform's tie cells (constant id output) and the logic cells
v=$O/results/dotaper_hv/cmp8/base/6_final.v
if [ -f $O/orfs.ok ] && grep -q dotaper_tiehi_hv $v && grep -q dotaper_tielo_hv $v && grep -Eq "dotaper_(nand|nor|a21oi|o21ai)" $v; then
    echo "PASS orfs cmp8 cells: tie cells and NAND/NOR/AOI/OAI in the routed netlist"
else echo "FAIL orfs cmp8 cells: no tie or logic cells in $v"; fi
# latch and clock-gate maps: ports checked against the Liberty cell (or the stub pin list while
# the cell is not in the library); a map with a wrong port must fail naming it
M=build/orfs/maps; rm -rf $M; mkdir -p $M/bad
lib=lib/dotaper_hv_typ_3p30V_25C.lib
if LIB=$lib PLAT=flow/orfs CASE=tests/cases/orfs/maps yosys -q -c flow/orfs/mapcheck.tcl > $M/check.log 2>&1; then
    echo "PASS orfs maps: $(grep -h '^MAPCHECK PASS' $M/check.log | sed 's/^MAPCHECK PASS: //')"
else echo "FAIL orfs maps: $(grep -h 'ERROR' $M/check.log | head -n 1) (see $M/check.log)"; fi
sed 's/\.GATE(E)/.G(E)/' flow/orfs/cells_latch.v > $M/bad/cells_latch.v; cp flow/orfs/cells_clkgate.v $M/bad/
if LIB=$lib PLAT=$M/bad CASE=tests/cases/orfs/maps yosys -q -c flow/orfs/mapcheck.tcl > $M/bad.log 2>&1; then
    echo "FAIL damage orfs maps: latch map with port G instead of GATE passes"
elif grep -q "dotaper_dlhq_hv_1.*port named 'G'" $M/bad.log; then echo "PASS damage orfs maps: latch map port G instead of GATE caught ($(grep -ho "does not have a port named 'G'" $M/bad.log | head -n 1))"
else echo "FAIL damage orfs maps: wrong port not named (see $M/bad.log)"; fi
# the latch map is used exactly when the Liberty has its cell
lmf=$(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/tests/cases/orfs/cmp8/config.mk" \
      PLATFORM_DIR="$PWD/build/orfs/platform" WORK_HOME="$PWD/$O" print-LATCH_MAP_FILE 2>/dev/null | sed -n 's/^LATCH_MAP_FILE: *//p')
if grep -q 'cell *( *dotaper_dlhq_hv_1 *)' build/orfs/platform/lib/dotaper_hv_typ_3p30V_25C.lib; then
    [ -n "$lmf" ] && echo "PASS orfs maps: dotaper_dlhq_hv_1 in the Liberty, LATCH_MAP_FILE=$lmf" || echo "FAIL orfs maps: dotaper_dlhq_hv_1 in the Liberty but LATCH_MAP_FILE unset"
else
    [ -z "$lmf" ] && echo "PASS orfs maps: no dotaper_dlhq_hv_1 in the Liberty yet, LATCH_MAP_FILE unset" || echo "FAIL orfs maps: LATCH_MAP_FILE=$lmf names a cell the Liberty lacks"
fi
# the damaged platforms: tests/damage_orfs.sh's lines (its PLAN, verdicts and END) go through
# unchanged; it must exit 0 and end with its closing line (this script's exit status, below)
bash tests/damage_orfs.sh > build/orfs.damage.out 2>&1; drs=$?
cat build/orfs.damage.out
closing
[ $drs = 0 ] && [ "$(awk 'NF { l = $0 } END { print l }' build/orfs.damage.out)" = "END damage_orfs.sh" ]
