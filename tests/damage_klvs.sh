#!/usr/bin/env bash
# Damage tests of the kit-LVS sign-off and the block well ties (issue 11, items 2 and 3).
# Every broken copy is made in build/damage_klvs (never the sources); the check meant to catch
# it must fail naming the cell. PASS/FAIL lines as tests/damage.sh. Needs the cell GDS and the
# routed block (make checks; make block).
set -u
cd "$(dirname "$0")/.."
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
PY=$PYTHON_EXE
D=build/damage_klvs; rm -rf $D; mkdir -p $D
B=build/cells; TAP=dotaper_tap_hv
TAPG=$B/$TAP/cell.gds; TAPC=cells/$TAP/$TAP.cdl
source tests/verdicts.sh
# (a): six expect_fail lines; (b), (c): per block damage, the netgen and the kit block LVS
# (each fails, not run, when the block is not built or its damaged copy cannot be made)
blockdamages=(strap ntie); lvsof=("netgen block LVS" "kit block LVS")
plan $((6 + ${#blockdamages[@]} * ${#lvsof[@]}))
expect_fail() {  # [-t TAG] what name cmd... (TAG: the brief tag right after PASS/FAIL)
    local tag=""; if [ "$1" = -t ]; then tag="[$2] "; shift 2; fi
    local what=$1 name=$2; shift 2
    out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "FAIL.*$name\|$name.*FAIL" <<<"$out"; then echo "PASS ${tag}damage $what caught: $(grep -m1 "FAIL" <<<"$out" | cut -c1-200)"
    else echo "FAIL ${tag}damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out" | cut -c1-200)"; fi
}
klvs_cell() {  # cell cdl dir
    $PY flow/klvs.py cell $1 $B/$1/cell.gds $TAPG $2 $TAPC $3
}

# (a) cell CDL damaged, the delivered GDS unchanged: the kit LVS must fail naming the cell
c=dotaper_inv_hv_1; mkdir -p $D/$c
sed 's/^MN Y A VSS VSS /MN A Y VSS VSS /' cells/$c/$c.cdl > $D/$c/$c.cdl      # gate and drain swapped
expect_fail "nMOS gate/drain swapped in CDL, kit LVS ($c)" $c klvs_cell $c $D/$c/$c.cdl $D/$c/klvs
c=dotaper_mux2_hv; mkdir -p $D/$c
sed 's/^\(MN0A .*\) sg13_hv_nmos /\1 sg13_lv_nmos /' cells/$c/$c.cdl > $D/$c/$c.cdl   # wrong device
expect_fail "thin-oxide nMOS in CDL, kit LVS ($c)" $c klvs_cell $c $D/$c/$c.cdl $D/$c/klvs
# a CDL with X-card MOS (the kit deck would read an empty reference): the CDL check and klvs fail
c=dotaper_inv_hv_2; mkdir -p $D/$c
sed 's/^M\(\S* .* sg13_hv_[np]mos\)/XM\1/' cells/$c/$c.cdl > $D/$c/$c.cdl
expect_fail "X-card MOS in CDL, CDL check ($c)" $c tclsh flow/cdl_mcards.tcl -check $D/$c/$c.cdl
expect_fail "X-card MOS in CDL, kit LVS ($c)" $c klvs_cell $c $D/$c/$c.cdl $D/$c/klvs
# device-less path: a layout with devices against a device-less schematic; a pin without label
c=dotaper_inv_hv_1; mkdir -p $D/nodev
printf '.subckt %s A Y VDD VSS\n.ends\n' $c > $D/nodev/$c.cdl
expect_fail "devices in a cell whose CDL has none, kit LVS ($c)" $c klvs_cell $c $D/nodev/$c.cdl $D/nodev/klvs
c=dotaper_fill_hv_1; mkdir -p $D/$c
sed "s/^\.subckt $c VDD VSS/.subckt $c VDD VSS X/" cells/$c/$c.cdl > $D/$c/$c.cdl
expect_fail "fill pin without a label, kit LVS ($c)" $c klvs_cell $c $D/$c/$c.cdl $D/$c/klvs

# (b), (c) block: every tap's N+-to-VDD strap cut / every N+ tie removed (in the tap cell of a
# copy of the block GDS). netgen block LVS (Magic extraction without NWell labels) and the kit
# block LVS must both fail.
BLK=build/block; top=dotaper_block
# notrun WHAT MSG: both LVS checks of a block damage fail, not run
notrun() { local l; for l in "${lvsof[@]}"; do echo "FAIL [fault floating_well] damage $1, $l ($top) NOT run: $2"; done; }
built=1; [ ! -f $BLK/block.gds ] || [ ! -f $BLK/masters.cdl ] && built=0
[ $built = 1 ] && cat $BLK/masters.cdl $BLK/block.cdl | grep -v '^\*\.BUS' > $D/ref.cdl
for m in "${blockdamages[@]}"; do
    what=$([ $m = strap ] && echo "N+-to-VDD strap of every tap cut" || echo "N+ tie of every tap removed")
    if [ $built = 0 ]; then notrun "$what" "$BLK/block.gds not built (make block)"; continue; fi
    d=$D/block_$m; mkdir -p $d/mext
    $PY tests/damage_gds.py $BLK/block.gds $d/block.gds $TAP $m > $d/damage.log 2>&1 || { notrun "$what" "damaged copy not made: $(tail -n1 $d/damage.log)"; continue; }
    GDS=$PWD/$d/block.gds TOP=$top OUTDIR=$PWD/$d/mext $MAGIC flow/block/extract.tcl > $d/mext/log 2>&1
    expect_fail -t "fault floating_well" "$what, ${lvsof[0]} ($top)" $top tclsh flow/block/lvs.tcl $top $d/mext/${top}_lvs.spice $D/ref.cdl $d/lvs.rpt
    expect_fail -t "fault floating_well" "$what, ${lvsof[1]} ($top)" $top $PY flow/klvs.py block $top $d/block.gds $D/ref.cdl $d/klvs
done
closing
