#!/usr/bin/env bash
# Damage tests of flow/drc.py itself (issue 11, item 4): copies of the kit DRC deck made
# here under build/ (never committed), passed with --deck. A deck that aborts, or one in
# which the thick-oxide NWell rules never run, must make the DRC of a clean cell FAIL
# naming the cell. Prints PASS/FAIL lines like tests/damage.sh.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
D=build/damage_drcdeck; rm -rf $D; mkdir -p $D
KIT=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc
cell=dotaper_inv_hv_1
gds=build/cells/$cell/cell.gds; tap=build/cells/dotaper_tap_hv/cell.gds
# the three damages below, one line each (each fails, not run, when the cell or tap is not built)
whats=("maximal DRC deck aborts at line 1 ($cell)" "maximal DRC deck without NW.c1 ($cell)" "maximal DRC deck aborts in the batch DRC ($cell)")
plan ${#whats[@]}
expect_fail() {  # [-t TAG] what name cmd... (TAG: the brief tag right after PASS/FAIL)
    local tag=""; if [ "$1" = -t ]; then tag="[$2] "; shift 2; fi
    local what=$1 name=$2; shift 2
    out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "FAIL.*$name\|$name.*FAIL" <<<"$out"; then echo "PASS ${tag}damage $what caught: $(tail -n1 <<<"$out")"
    else echo "FAIL ${tag}damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out")"; fi
}
if [ ! -f $gds ] || [ ! -f $tap ]; then
    for w in "${whats[@]}"; do echo "FAIL [fault dead_drc_deck] damage $w NOT run: $gds or $tap not built"; done
else
    # 1. the maximal deck raises an error at its first line
    cp -a $KIT $D/raise
    sed -i '1i raise "dotaper damage: deck aborted at its first line"' $D/raise/rule_decks/sg13g2_maximal.drc
    expect_fail -t "fault dead_drc_deck" "${whats[0]}" $cell \
        $PYTHON_EXE flow/drc.py $cell $gds $D/run_raise --ctx $tap --deck $D/raise
    # 2. the maximal deck runs to its end but NW.c1 (thick-oxide NWell enclosure) is never output
    cp -a $KIT $D/norule
    sed -i 's/output("NW\.c1"/output("NW.c1.renamed"/' $D/norule/rule_decks/sg13g2_maximal.drc
    expect_fail -t "fault dead_drc_deck" "${whats[1]}" $cell \
        $PYTHON_EXE flow/drc.py $cell $gds $D/run_norule --ctx $tap --deck $D/norule
    # 3. the same aborting deck in the one-run DRC of all cells (flow/drcbatch.py): the cell's verdict must FAIL
    DOTAPER_DRC_DECK=$D/raise $PYTHON_EXE flow/drcbatch.py $tap $D/batch_raise/run $D/batch_raise/out $gds > $D/batch_raise.log 2>&1
    v=$(cat $D/batch_raise/out/$cell.drc 2>/dev/null)
    if grep -q "^DRC ${cell}_ctx: FAIL.*did not\|^DRC ${cell}_ctx: FAIL.*incomplete" <<<"$v"; then echo "PASS [fault dead_drc_deck] damage ${whats[2]} caught: $v"
    else echo "FAIL [fault dead_drc_deck] damage ${whats[2]} NOT caught: '$v'"; fi
fi
closing
