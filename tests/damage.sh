#!/usr/bin/env bash
# Damage tests: each makes a broken copy of a real cell in build/damage (never the
# sources) with a Magic script, runs the check meant to catch it, and prints
# PASS when that check fails naming the cell, FAIL otherwise.
set -u
cd "$(dirname "$0")/.."
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
D=build/damage; rm -rf $D; mkdir -p $D
source tests/damage_lib.sh   # expect_fail, cut_node
source tests/verdicts.sh
# one line per expect_fail (and the batch DRC's): 1 spacing, 1 batch, 2 contact, 1 W, 1 tap, 2 mux, 2 cut
plan 10
cell=dotaper_inv_hv_1
tap=build/cells/dotaper_tap_hv/cell.gds

# damage NAME TCL: copy the cell under a new name, apply TCL edits, save
damage() {
    local name=$1 edits=$2 dir=$D/$1
    mkdir -p $dir
    cat > $dir/edit.tcl <<TCL
addpath $PWD/cells/$cell
load $cell -silent
cellname rename $cell $name
$edits
save $PWD/$dir/$name.mag
quit -noprompt
TCL
    $MAGIC $dir/edit.tcl > $dir/edit.log 2>&1
}

# pin A rectangle of the real cell, from its LEF (x0 y0 x1 y1, um)
read ax0 ay0 ax1 ay1 < <(awk '/PIN A$/{p=1} p&&/^ *RECT /{print $2,$3,$4,$5; exit}' build/cells/$cell/cell.lef)
apad="box ${ax0}um ${ay0}um ${ax1}um ${ay1}um"

# 1. spacing cut below the rule: the A pad grown 0.08 um toward the output strip (M1.b 0.18 -> 0.10)
n=${cell}_m1space
damage $n "$apad; box grow e 0.08um; paint metal1"
CELL=$n MAGDIR=$D/$n OUT=$D/$n/raw.gds $MAGIC flow/gds.tcl > $D/$n/gds.log 2>&1
$PYTHON_EXE flow/gds_post.py $D/$n/raw.gds $D/$n/cell.gds
expect_fail -t "fault spacing_cut" "M1 spacing ($n)" $n $PYTHON_EXE flow/drc.py $n $D/$n/cell.gds $D/$n/drc --ctx $tap
# 1b. the same copy in the one-run DRC of all cells (flow/drcbatch.py, the cells' drc.ok stamps)
#     between two clean cells: its verdict must FAIL naming it, its neighbours' must stay clean
$PYTHON_EXE flow/drcbatch.py $tap $D/batch/run $D/batch/out build/cells/dotaper_nand2_hv_1/cell.gds $D/$n/cell.gds build/cells/dotaper_buf_hv_4/cell.gds > $D/batch.log 2>&1
v=$(cat $D/batch/out/$n.drc 2>/dev/null)
if grep -q "^DRC ${n}_ctx: FAIL.*M1" <<<"$v" && grep -q ': clean$' $D/batch/out/dotaper_nand2_hv_1.drc $D/batch/out/dotaper_buf_hv_4.drc 2>/dev/null \
   && [ "$(cat $D/batch/out/dotaper_nand2_hv_1.drc $D/batch/out/dotaper_buf_hv_4.drc | grep -c ': clean$')" = 2 ]; then
    echo "PASS damage M1 spacing ($n) caught in the batch DRC, neighbours clean: $v"
else echo "FAIL damage M1 spacing ($n) in the batch DRC: '$v' (see $D/batch.log)"; fi

# 2. the only contact of a node removed: the poly contact under pin A
n=${cell}_nopc
damage $n "$apad; erase pc"
CELL=$n MAGDIR=$PWD/$D/$n OUTDIR=$D/$n $MAGIC flow/extract.tcl > $D/$n/ext.log 2>&1
sed "s/\b$cell\b/$n/" cells/$cell/$cell.cdl > $D/$n/$n.cdl
expect_fail -t "fault contact_removed" "removed poly contact, LVS ($n)" $n tclsh flow/lvs.tcl $n $D/$n/${n}_lvs.spice $D/$n/$n.cdl $D/$n/lvs.rpt
expect_fail "removed poly contact, sim typ ($n)" $n tclsh flow/simcheck.tcl $n $D/$n/${n}_pex.spice cells/$cell/$cell.tt typ $D/$n/sim

# 3. a device width changed in the schematic: LVS must report a property error
n=${cell}_wprop
mkdir -p $D/$n
sed -e "s/\b$cell\b/$n/" -e 's/w=1.1u/w=1.0u/' cells/$cell/$cell.cdl > $D/$n/$n.cdl
sed "s/\b$cell\b/$n/" build/cells/$cell/lvs.spice > $D/$n/lay.spice
expect_fail "schematic W 1.1->1.0 um, LVS property ($n)" $n tclsh flow/lvs.tcl $n $D/$n/lay.spice $D/$n/$n.cdl $D/$n/lvs.rpt

# 4. the tap without its NWell tie contact: the tap check must find an untied well
n=dotaper_tap_hv_nontie
mkdir -p $D/$n
cat > $D/$n/edit.tcl <<TCL
addpath $PWD/cells/dotaper_tap_hv
load dotaper_tap_hv -silent
cellname rename dotaper_tap_hv $n
select top cell; erase hvnsc
save $PWD/$D/$n/$n.mag
quit -noprompt
TCL
$MAGIC $D/$n/edit.tcl > $D/$n/edit.log 2>&1
CELL=$n MAGDIR=$PWD/$D/$n OUTDIR=$D/$n SUBNAME=SUBFLOAT $MAGIC flow/extract.tcl > $D/$n/ext.log 2>&1
expect_fail "tap without NWell contact ($n)" $n tclsh flow/dccheck.tcl tap $n $D/$n/${n}_pex.spice typ $D/$n/dc

# 5. two inputs of an asymmetric cell swapped in the layout: the A0 and A1 pin labels of the
#    mux exchanged (port order kept): LVS and the truth-table simulation must both fail
m=dotaper_mux2_hv; n=${m}_swap
mkdir -p $D/$n
sed -e "s/\b$m\b/$n/g" -e 's/^\(rlabel metal1 .* \)A0$/\1__TMP__/' -e 's/^\(rlabel metal1 .* \)A1$/\1A0/' -e 's/__TMP__$/A1/' \
    cells/$m/$m.mag > $D/$n/$n.mag
# (a swap that changed nothing tests nothing: both checks of the copy fail, not built)
if cmp -s <(grep rlabel cells/$m/$m.mag) <(grep rlabel $D/$n/$n.mag); then
    for w in LVS "sim typ"; do echo "FAIL [fault inputs_swapped] damage mux A0/A1 swapped, $w ($n) NOT built: the label swap changed nothing"; done
else
    CELL=$n MAGDIR=$PWD/$D/$n OUTDIR=$D/$n $MAGIC flow/extract.tcl > $D/$n/ext.log 2>&1
    sed "s/\b$m\b/$n/" cells/$m/$m.cdl > $D/$n/$n.cdl
    expect_fail -t "fault inputs_swapped" "mux A0/A1 swapped, LVS ($n)" $n tclsh flow/lvs.tcl $n $D/$n/${n}_lvs.spice $D/$n/$n.cdl $D/$n/lvs.rpt
    expect_fail -t "fault inputs_swapped" "mux A0/A1 swapped, sim typ ($n)" $n tclsh flow/simcheck.tcl $n $D/$n/${n}_pex.spice cells/$m/$m.tt typ $D/$n/sim
fi

# 6. an inner node cut: a 0.06 um slice taken out of the buffer's internal Metal1 bus
#    (the OBS rectangle on the output track that is not the Y pin)
b=dotaper_buf_hv_2; n=${b}_cut
cut_node $b $n
expect_fail -t "fault inner_node_cut" "buffer inner node cut, LVS ($n)" $n tclsh flow/lvs.tcl $n $D/$n/${n}_lvs.spice $D/$n/$n.cdl $D/$n/lvs.rpt
expect_fail "buffer inner node cut, sim typ ($n)" $n tclsh flow/simcheck.tcl $n $D/$n/${n}_pex.spice cells/$b/$b.tt typ $D/$n/sim
closing
