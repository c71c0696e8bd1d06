#!/usr/bin/env bash
# Damage tests of the issue-14 cells of this set (xor2/xnor2, antenna diode, clock cells, x2
# drives): every broken copy is generated or edited in build/damage_misc (never the sources) and
# must fail the check meant for it, naming the cell. PASS/FAIL lines as tests/damage.sh.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# xor2: netgen LVS, kit LVS, truth table; xnor2: netgen LVS; antenna: netgen LVS, kit LVS, DC;
# clkbuf_hv_4: balance
plan 8
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
PY=$PYTHON_EXE
D=build/damage_misc; rm -rf $D; mkdir -p $D
B=build/cells; TAP=dotaper_tap_hv
# unapplied[NAME]: why the damaged copy NAME is not the damage meant (its edit() failed); every
# check of that copy fails with it
declare -A unapplied=()
expect_fail() {  # what name cmd...
    local what=$1 name=$2; shift 2
    out=$("$@" 2>&1); rc=$?
    if [ -n "${unapplied[$name]:-}" ]; then echo "FAIL damage $what NOT tested: ${unapplied[$name]}"
    elif [ $rc -ne 0 ] && grep -q "FAIL.*$name\|$name.*FAIL" <<<"$out"; then echo "PASS damage $what caught: $(grep -m1 "FAIL" <<<"$out" | cut -c1-220)"
    else echo "FAIL damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out" | cut -c1-220)"; fi
}
# gen NAME "generator call": the damaged cell from layout/gen.tcl (SPEC/MAGOUT), then extracted
gen() {
    SPEC="$1 {$2}" CELLS=$1 MAGOUT=$PWD/$D $MAGIC layout/gen.tcl > $D/gen_$1.log 2>&1
    ext $1
}
ext() {
    mkdir -p $D/$1/ext
    CELL=$1 MAGDIR=$PWD/$D/$1 OUTDIR=$PWD/$D/$1/ext $MAGIC flow/extract.tcl > $D/$1/extract.log 2>&1
}
# copy of a real cell's .mag under a new name; EDIT (Magic Tcl) applied to it; extracted
edit() {  # src new edit-tcl
    mkdir -p $D/$2
    sed "s/$1/$2/g" cells/$1/$1.mag > $D/$2/$2.mag
    printf 'addpath %s\nload %s -silent\n%s\nsave %s/%s.mag\nset f [open %s/edit.done w]; puts $f saved; close $f\nquit -noprompt\n' "$PWD/$D/$2" "$2" "$3" "$PWD/$D/$2" "$2" "$PWD/$D/$2" > $D/$2/edit.tcl
    $MAGIC $D/$2/edit.tcl > $D/$2/edit.log 2>&1
    # the damage must have been applied (a Magic error leaves the renamed copy unchanged)
    if grep -q "Error" $D/$2/edit.log || ! grep -q "^saved" $D/$2/edit.done 2>/dev/null; then unapplied[$2]="edit of $2 not applied (see $D/$2/edit.log)"; fi
    ext $2
}
gds() {  # cell: delivered GDS of a damaged copy (flow/gds.tcl, flow/gds_post.py)
    CELL=$1 MAGDIR=$PWD/$D/$1 OUT=$PWD/$D/$1/raw.gds $MAGIC flow/gds.tcl > $D/$1/gds.log 2>&1
    $PY flow/gds_post.py $D/$1/raw.gds $D/$1/cell.gds
}
cdl() { sed "s/$1/$2/g" cells/$1/$1.cdl > $D/$2/$2.cdl; }

# 1. xor2: the NOR output N cut from the AND-OR-invert gate it drives (its bus track cut
#    beside the shared A pad, between the NOR columns and N's pad): both LVS must fail
c=dotaper_xor2_hv_1; n=${c}_ncut
# x of the A pad (LEF of the real cell): N's bus runs over it on the bus track (tech/template.tcl)
xa=$(awk '/PIN A$/{p=1} p&&/^ *RECT /{print ($2+$4)/2; exit}' $B/$c/cell.lef)
yb=$(tclsh <<<'source tech/template.tcl; puts "[expr {$tpl::ybus_y-$tpl::ybus_h/2}] [expr {$tpl::ybus_y+$tpl::ybus_h/2}]"')
edit $c $n "box $(echo "$xa - 0.05" | bc)um ${yb% *}um $(echo "$xa + 0.05" | bc)um ${yb#* }um
erase metal1"
cdl $c $n
expect_fail "xor2 NOR output cut, netgen LVS" $n tclsh flow/lvs.tcl $n $D/$n/ext/${n}_lvs.spice $D/$n/$n.cdl $D/$n/lvs.rpt
gds $n
expect_fail "xor2 NOR output cut, kit LVS" $n $PY flow/klvs.py cell $n $D/$n/cell.gds $B/$TAP/cell.gds $D/$n/$n.cdl cells/$TAP/$TAP.cdl $D/$n/klvs
# ... and the truth-table simulation of the cut cell (its N gate floats)
cp cells/$c/$c.tt $D/$n/$n.tt
expect_fail "xor2 NOR output cut, truth table" $n tclsh flow/simcheck.tcl $n $D/$n/ext/${n}_pex.spice $D/$n/$n.tt typ $D/$n/sim
# 2. xnor2 without the Metal2 strap that joins B's two pads: LVS must fail
c=dotaper_xnor2_hv_1; n=${c}_nom2
edit $c $n 'box 0um 0um 20um 5um
erase m2c
erase metal2'
cdl $c $n
expect_fail "xnor2 B Metal2 jump removed, netgen LVS" $n tclsh flow/lvs.tcl $n $D/$n/ext/${n}_lvs.spice $D/$n/$n.cdl $D/$n/lvs.rpt
# 3. antenna cell without its diode (the N+ and its contacts removed, the pin kept): netgen
#    LVS, kit LVS and the DC check must all fail
c=dotaper_antenna_hv; n=${c}_nodiode
pa=$(awk '/PIN A$/{p=1} p&&/^ *RECT /{print $2"um", $3"um", $4"um", $5"um"; exit}' $B/$c/cell.lef)
edit $c $n "box 0um 0um 20um 1.5um
erase ndiodec
erase ndiode
box $pa
paint metal1"
cdl $c $n
expect_fail "antenna diode removed, netgen LVS" $n tclsh flow/lvs.tcl $n $D/$n/ext/${n}_lvs.spice $D/$n/$n.cdl $D/$n/lvs.rpt
gds $n
expect_fail "antenna diode removed, kit LVS" $n $PY flow/klvs.py cell $n $D/$n/cell.gds $B/$TAP/cell.gds $D/$n/$n.cdl cells/$TAP/$TAP.cdl $D/$n/klvs
expect_fail "antenna diode removed, DC check" $n tclsh flow/dccheck.tcl antenna $n $D/$n/ext/${n}_pex.spice typ $D/$n/dc
# 4. clock buffer drawn with the template's full nMOS width (an ordinary buffer): its rise/fall
#    imbalance exceeds the limit stated for dotaper_clkbuf_hv_4, the balance check must fail
c=dotaper_clkbuf_hv_4; n=${c}_unbal
gen $n "draw_stages {{1 0.45} {4 0.45}}"
expect_fail "clkbuf_hv_4 with full-width nMOS, balance check" $n tclsh flow/clkbal.tcl $n $D/$n/ext/${n}_pex.spice typ "$(cat cells/$c/$c.clk)" $D/$n/clkbal
closing
