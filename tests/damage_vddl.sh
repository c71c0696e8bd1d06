#!/usr/bin/env bash
# Damage tests of the block's second supply VDDL (issue 15). In copies of the routed block's
# GDS (build/damage_vddl, never the sources): VDDL shorted to VDD (a Metal5 bar between their
# stripes), and the VDDL connection of one level shifter cut (the Metal2 stripe cut at the top
# edge of the lowest shifter). Each copy is extracted once (flow/block/extract.tcl); netgen
# block LVS (flow/block/lvs.tcl) and the VDDL check (flow/block/vddl.tcl) must both fail, the
# VDDL check naming the fault. PASS/FAIL lines as tests/damage.sh. Needs `make block`.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
modes=(short open)
# per damage: netgen block LVS and the VDDL check, one line each (both FAIL when the damaged
# copy could not be made or the block is not built)
plan $((2 * ${#modes[@]}))
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
PY=$PYTHON_EXE
D=build/damage_vddl; rm -rf $D; mkdir -p $D
BLK=build/block; top=dotaper_block
expect_fail() {  # what pattern cmd...
    local what=$1 pat=$2; shift 2
    out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "FAIL.*$pat\|$pat.*FAIL" <<<"$out"; then echo "PASS damage $what caught: $(grep -m1 "FAIL" <<<"$out" | cut -c1-220)"
    else echo "FAIL damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out" | cut -c1-220)"; fi
}
pre=""
if [ ! -f $BLK/block.gds ] || [ ! -f $BLK/masters.cdl ] || [ ! -f $BLK/block.cdl ]; then
    pre="$BLK/block.gds not built (make block)"
else cat $BLK/masters.cdl $BLK/block.cdl | grep -v '^\*\.BUS' > $D/ref.cdl; fi
for m in "${modes[@]}"; do
    d=$D/$m; mkdir -p $d/mext
    if [ $m = short ]; then what="VDDL shorted to VDD"; pat="pin VDDL on net VDD,"
    else what="VDDL of the lowest level shifter cut off"; pat="dotaper_ls[a-z]*_hv_[0-9]*_0 (dotaper_ls"; fi
    err=$pre
    if [ -z "$err" ]; then $PY tests/damage_vddl.py $BLK/block.gds $d/block.gds $m > $d/damage.log 2>&1 || err="tests/damage_vddl.py: $(tail -n1 $d/damage.log)"; fi
    if [ -n "$err" ]; then
        for w in "netgen block LVS" "VDDL check"; do echo "FAIL damage block VDDL $m ($what, $w): $err"; done
        continue
    fi
    GDS=$PWD/$d/block.gds TOP=$top OUTDIR=$PWD/$d/mext $MAGIC flow/block/extract.tcl > $d/mext/log 2>&1
    expect_fail "$what, netgen block LVS ($top)" $top tclsh flow/block/lvs.tcl $top $d/mext/${top}_lvs.spice $D/ref.cdl $d/lvs.rpt
    expect_fail "$what, VDDL check ($top)" "$pat" tclsh flow/block/vddl.tcl $top $d/mext/${top}_lvs.spice $d/mext/$top.ext $D/ref.cdl
done
closing
