#!/usr/bin/env bash
# Damage tests of the logic cells (issue 14): a broken copy built in build/damage_logic by the
# generator (layout/gen.tcl, env SPEC/MAGOUT; never the sources) must fail the check meant for it,
# naming the cell. PASS/FAIL lines as tests/damage.sh.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
plan 2   # the two damages below, one expect_fail line each
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
D=build/damage_logic; rm -rf $D; mkdir -p $D
expect_fail() {  # what name cmd...
    local what=$1 name=$2; shift 2
    out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "FAIL.*$name\|$name.*FAIL" <<<"$out"; then echo "PASS damage $what caught: $(tail -n1 <<<"$out")"
    else echo "FAIL damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out")"; fi
}
# 1. o21a whose pMOS A1/A2 stack runs VDD to VDD (the YB pull-up of the OR branch missing):
#    YB floats for A1=A2=0, B1=1; the truth-table simulation must see it (floating-output load)
n=dotaper_o21a_hv_1_float
SPEC="$n {draw_logic {{{A1 A2 B1} {n VSS n yb} {VDD - VDD yb}} {{yb} {VSS X} {VDD X}}} {{n n hi 0 2}} X}" \
    CELLS=$n MAGOUT=$PWD/$D $MAGIC layout/gen.tcl > $D/gen.log 2>&1
mkdir -p $D/$n/ext
CELL=$n MAGDIR=$PWD/$D/$n OUTDIR=$PWD/$D/$n/ext $MAGIC flow/extract.tcl > $D/$n/extract.log 2>&1
cp cells/dotaper_o21a_hv_1/dotaper_o21a_hv_1.tt $D/$n/$n.tt
expect_fail "o21a pull-up stack VDD-VDD (floating YB)" $n tclsh flow/simcheck.tcl $n $D/$n/ext/${n}_pex.spice $D/$n/$n.tt typ $D/$n/sim
# 2. nand2 drawn with the pMOS row of a NOR (series pull-up): LVS against the NAND2 schematic
n=dotaper_nand2_hv_1_norp
SPEC="$n {draw_logic {{{A B} {VSS - Y} {VDD - Y}}} {} Y}" CELLS=$n MAGOUT=$PWD/$D $MAGIC layout/gen.tcl > $D/gen2.log 2>&1
mkdir -p $D/$n/ext
CELL=$n MAGDIR=$PWD/$D/$n OUTDIR=$PWD/$D/$n/ext $MAGIC flow/extract.tcl > $D/$n/extract.log 2>&1
sed "s/dotaper_nand2_hv_1/$n/" cells/dotaper_nand2_hv_1/dotaper_nand2_hv_1.cdl > $D/$n/$n.cdl
expect_fail "nand2 with a series pull-up vs its schematic" $n tclsh flow/lvs.tcl $n $D/$n/ext/${n}_lvs.spice $D/$n/$n.cdl $D/$n/lvs.rpt
closing
