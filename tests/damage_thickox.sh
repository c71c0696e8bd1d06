#!/usr/bin/env bash
# Damage test for the thick-oxide check (flow/thickox.py): a copy of a real cell whose pMOS is
# thin oxide (sg13_lv_pmos) in both the layout and the schematic: Magic repaints every hvpmos,
# hvpdiff and hvpdiffc rectangle of the .mag as pmos, pdiff, pdiffc; the CDL names
# sg13_lv_pmos. LVS alone cannot see it (both sides agree); the check must FAIL naming the cell.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# one line: the damage caught, not caught, or not made (no sg13_lv_pmos extracted)
plan 1
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
D=build/damage_thickox; rm -rf $D; mkdir -p $D
cell=dotaper_inv_hv_2; n=${cell}_lvp; dir=$D/$n; mkdir -p $dir
# Magic commands repainting the thick-oxide pMOS types (rectangles read from the .mag, units of the .mag file)
repaint=$(awk '/^<< /{t=$2} /^rect /{m=(t=="hvpmos")?"pmos":(t=="hvpdiff")?"pdiff":(t=="hvpdiffc")?"pdiffc":"";
              if (m!="") print "box values "$2"l "$3"l "$4"l "$5"l; erase "t"; paint "m}' cells/$cell/$cell.mag)
cat > $dir/edit.tcl <<TCL
addpath $PWD/cells/$cell
load $cell -silent
cellname rename $cell $n
$repaint
save $PWD/$dir/$n.mag
quit -noprompt
TCL
$MAGIC $dir/edit.tcl > $dir/edit.log 2>&1
CELL=$n MAGDIR=$PWD/$dir OUTDIR=$dir $MAGIC flow/extract.tcl > $dir/ext.log 2>&1
sed -e "s/\b$cell\b/$n/" -e 's/sg13_hv_pmos/sg13_lv_pmos/' cells/$cell/$cell.cdl > $dir/$n.cdl
nlv=$(grep -c sg13_lv_pmos $dir/${n}_lvs.spice 2>/dev/null)
if [ "${nlv:-0}" = 0 ]; then echo "FAIL [fault thin_oxide] damage thin-oxide pMOS: the damaged layout did not extract sg13_lv_pmos (see $dir)"
else
    # LVS sees both sides changed together and matches (shows why the check is needed)
    tclsh flow/lvs.tcl $n $dir/${n}_lvs.spice $dir/$n.cdl $dir/lvs.rpt > $dir/lvs.log 2>&1 && lvs="LVS matches" || lvs="LVS fails too"
    out=$($PYTHON_EXE flow/thickox.py --exceptions tech/thickox_exceptions.txt $n $dir/${n}_lvs.spice $dir/$n.cdl 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "THICKOX $n: FAIL.*sg13_lv_pmos" <<<"$out"; then
        echo "PASS [fault thin_oxide] damage thin-oxide pMOS in .mag and .cdl ($n, $nlv lv devices extracted, $lvs) caught: ${out:0:160}"
    else echo "FAIL [fault thin_oxide] damage thin-oxide pMOS ($n) NOT caught (rc=$rc): ${out:0:200}"; fi
fi
closing
