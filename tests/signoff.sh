#!/usr/bin/env bash
# Issue 49: every timing flow against the sign-off spec (spec/signoff.tsv, flow/signoff.tcl check).
# What each flow really used: the routed block (flow/block/sta.tcl: the SDC OpenSTA holds, written by
# write_sdc, and its record of ports, corners with Liberty and RC rules, corners signed off); cmp8
# through ORFS (the SDC ORFS wrote, 6_final.sdc, and the sign-off STA's record, flow/orfs/sta.tcl);
# ORFS's own final extraction (its LIB_FILES and RCX_RULES as ORFS's make prints them); every design's
# own SDC under tests/cases/orfs (before any run: the SDC rows, on every port); gcd's written SDC and
# record when `make gcd` has run here (its spec.ok stamp checks them in `make gcd`). One verdict per
# spec row and flow, naming both; rows that cannot be met (a corner without a Liberty) are printed
# as UNMET and counted with the differing ones in the figure signoff.spec_mismatch_count.
# Damage: copies of the block's SDC and record with one value just past the spec on each side (a
# derate 1.049 / 1.051, an uncertainty, a load 0.021 / 0.019 on one port), a row missing (hold
# uncertainty, one output's load, one input's transition), the slow corner's RC rules or Liberty
# swapped, slow left out of the setup corners, the block's constraints before this issue
# (tests/cases/signoff/block_before49.*), and garbled or missing SDC, record and spec: each must
# fail naming the row (or exit 2 on bad input).
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
D=build/signoff; rm -rf $D; mkdir -p $D
tclsh flow/figure.tcl -drop signoff.spec_mismatch_count > /dev/null 2>&1
rows=""   # the spec rows that differ or are unmet, over every flow (flow row)
# run the checker on FLOW SDC RECORD: its row verdicts counted in a plan of their own
check() {
    local flow=$1 sdc=$2 rec=$3 out rc n
    out=$(tclsh flow/signoff.tcl check "$flow" "$sdc" "$rec" 2>&1); rc=$?
    if [ $rc = 2 ]; then plan 1; echo "FAIL signoff $flow: the check could not run: $out"; rows="$rows
$flow check"; return; fi
    n=$(grep -c '^\(PASS\|FAIL\) ' <<<"$out")
    plan "$n"
    grep '^\(PASS\|FAIL\|UNMET\) ' <<<"$out"
    rows="$rows
$(sed -n 's/^\(FAIL\|UNMET\) signoff \([^ ]*\) \([^: ]*\).*/\2 \3/p' <<<"$out")"
}
# the spec itself loads (every row the flows need, numbers where numbers are due)
plan 1
if out=$(tclsh flow/signoff.tcl pair spec typ lib/dotaper_hv_typ_3p30V_25C.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules" 2>&1); then
    echo "PASS signoff spec: spec/signoff.tsv loads (typ pairs its Liberty with the kit's nom rules)"
else echo "FAIL signoff spec: $out"; fi
# the block
B=build/block
if [ -f $B/block.sdc ] && [ -f $B/signoff.rec ]; then check block $B/block.sdc $B/signoff.rec
else plan 1; echo "FAIL signoff block: no $B/block.sdc or $B/signoff.rec (make build/block/sta.ok)"; rows="$rows
block built"; fi
# cmp8 through ORFS: the SDC ORFS wrote and the sign-off STA's record
O=build/orfs/cmp8; R=$O/results/dotaper_hv/cmp8/base
if [ -f $R/6_final.sdc ] && [ -f $O/sta/signoff.rec ]; then check cmp8 $R/6_final.sdc $O/sta/signoff.rec
else plan 1; echo "FAIL signoff cmp8: no $R/6_final.sdc or $O/sta/signoff.rec (make build/orfs/cmp8/sta.ok)"; rows="$rows
cmp8 built"; fi
# ORFS's own final extraction: the platform's Liberty corner with its RCX_RULES
plan 1
pv=$(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/tests/cases/orfs/cmp8/config.mk" \
     PLATFORM_DIR="$PWD/build/orfs/platform" WORK_HOME="$PWD/$D/orfsq" print-LIB_FILES print-RCX_RULES 2>/dev/null)
lf=$(sed -n 's/^LIB_FILES: //p' <<<"$pv" | awk '{print $1}'); rr=$(sed -n 's/^RCX_RULES: //p' <<<"$pv")
if [ -n "$lf" ] && [ -n "$rr" ]; then
    c=$(tclsh <(echo 'source flow/signoff.tcl; so::load; foreach c [so::corners] { if {[so::get corner.$c.liberty] eq [file rootname [file tail [lindex $argv 0]]]} { puts $c } }') "$lf")
    out=$(tclsh flow/signoff.tcl pair orfs-final "${c:-none}" "$lf" "$rr" 2>&1)
    echo "$out"; grep -q '^PASS' <<<"$out" || rows="$rows
orfs-final corner.${c:-none}.rc"
else echo "FAIL signoff orfs-final: ORFS did not print LIB_FILES and RCX_RULES for the platform"; rows="$rows
orfs-final corner"; fi
# every design's own SDC (static: the SDC rows on every port)
for s in tests/cases/orfs/*/constraint.sdc; do check "$(basename "$(dirname "$s")")-sdc" "$s" -; done
# gcd, when make gcd has run here
G=build/orfs/gcd; GR=$G/results/dotaper_hv/gcd/base
if [ -f $GR/6_final.sdc ] && [ -f $G/sta/signoff.rec ]; then check gcd $GR/6_final.sdc $G/sta/signoff.rec
else echo "NOTE signoff gcd: not built in this run (make gcd checks its written SDC and record: build/orfs/gcd/spec.ok)"; fi

# ---- damage: each must fail naming its row, or exit 2 on bad input
plan 18
dmg() { # what expect(FAIL regexp | EXIT2) sdc rec [spec]
    local what=$1 re=$2 sdc=$3 rec=$4 spec=${5:-} out rc
    out=$(tclsh flow/signoff.tcl check block "$sdc" "$rec" $spec 2>&1); rc=$?
    if [ "$re" = EXIT2 ]; then
        if [ $rc = 2 ]; then echo "PASS damage signoff $what: exit 2: $(head -n 1 <<<"$out" | cut -c1-160)"; else echo "FAIL damage signoff $what: rc=$rc, not exit 2"; fi
    elif [ $rc = 1 ] && grep -q "^FAIL signoff block $re" <<<"$out"; then echo "PASS damage signoff $what caught: $(grep -m1 "^FAIL signoff block $re" <<<"$out" | cut -c1-160)"
    else echo "FAIL damage signoff $what NOT caught (rc=$rc): $(grep -m1 '^FAIL' <<<"$out" | cut -c1-160)"; fi
}
if [ -f $B/block.sdc ] && [ -f $B/signoff.rec ]; then
    S=$B/block.sdc; C=$B/signoff.rec
    sed 's/^set_timing_derate -late 1.0500/set_timing_derate -late 1.0490/' $S > $D/d1049.sdc; dmg "derate.late 1.049" "derate.late: spec 1.05" $D/d1049.sdc $C
    sed 's/^set_timing_derate -late 1.0500/set_timing_derate -late 1.0510/' $S > $D/d1051.sdc; dmg "derate.late 1.051" "derate.late: spec 1.05" $D/d1051.sdc $C
    sed 's/^set_timing_derate -early 0.9500/set_timing_derate -early 0.9490/' $S > $D/e949.sdc; dmg "derate.early 0.949" "derate.early: spec 0.95" $D/e949.sdc $C
    sed 's/^set_clock_uncertainty -setup 0.1000/set_clock_uncertainty -setup 0.1010/' $S > $D/u101.sdc; dmg "uncertainty.setup 0.101" "clock.uncertainty.setup" $D/u101.sdc $C
    sed '/^set_clock_uncertainty -hold/d' $S > $D/nohold.sdc; dmg "no hold uncertainty" "clock.uncertainty.hold" $D/nohold.sdc $C
    sed '0,/^set_load -pin_load 0.0200/s//set_load -pin_load 0.0210/' $S > $D/l021.sdc; dmg "one output load 0.021" "io.output_load" $D/l021.sdc $C
    sed '0,/^set_load -pin_load 0.0200/s//set_load -pin_load 0.0190/' $S > $D/l019.sdc; dmg "one output load 0.019" "io.output_load" $D/l019.sdc $C
    sed '0,/^set_load -pin_load/{/^set_load -pin_load/d}' $S > $D/noload.sdc; dmg "one output without load" "io.output_load: .*none on 1 ports" $D/noload.sdc $C
    sed '0,/^set_input_transition/{/^set_input_transition/d}' $S > $D/notr.sdc; dmg "one input without transition" "io.input_transition: .*none on 1 ports" $D/notr.sdc $C
    sed 's/^set_max_fanout 16.0000/set_max_fanout 17.0000/' $S > $D/fo17.sdc; dmg "max_fanout 17" "design.max_fanout" $D/fo17.sdc $C
    sed '/^corner slow /s/max\.magic\.rules/nom.magic.rules/' $C > $D/rcnom.rec; dmg "slow with the nom rules" "corner.slow.rc: spec max" $S $D/rcnom.rec
    sed '/^corner slow /s/dotaper_hv_slow_3p00V_125C/dotaper_hv_typ_3p30V_25C/' $C > $D/libtyp.rec; dmg "slow timed with the typ Liberty" "corner.slow.liberty" $S $D/libtyp.rec
    sed 's/^setup .*/setup typ/' $C > $D/nosetup.rec; dmg "setup not signed off at slow" "check.setup: .*not signed off at slow" $S $D/nosetup.rec
    sed "s|FLOW_HOME|$FLOW_HOME|" tests/cases/signoff/block_before49.rec > $D/before.rec
    dmg "the block's constraints before issue 49" "derate.late: spec 1.05; SDC no cell_delay" tests/cases/signoff/block_before49.sdc $D/before.rec
    { cat $S; echo 'set_load [get_ports {status}'; } > $D/garbled.sdc; dmg "a garbled SDC" EXIT2 $D/garbled.sdc $C
    dmg "a missing SDC" EXIT2 $D/none.sdc $C
    grep -v '^derate.late' spec/signoff.tsv > $D/spec_norow.tsv; dmg "a spec without derate.late" EXIT2 $S $C $D/spec_norow.tsv
    sed 's/^\(derate.early\t\)0.95/\1zero.95/' spec/signoff.tsv > $D/spec_garbled.tsv; dmg "a spec with a non-numeric derate" EXIT2 $S $C $D/spec_garbled.tsv
else for i in $(seq 18); do echo "FAIL damage signoff: not run (no $B/block.sdc or $B/signoff.rec)"; done; fi

# the figure: the spec rows some flow does not use as stated (differing or unmet), counted once each
n=$(grep -v '^$' <<<"$rows" | awk '{print $2}' | sort -u | grep -c .)
plan 1
if tclsh flow/figure.tcl signoff.spec_mismatch_count "$n" "tests/signoff.sh: rows differing or unmet in block, cmp8, ORFS's final extraction, the designs' SDCs: $(grep -v '^$' <<<"$rows" | awk '{print $2}' | sort -u | tr '\n' ' ')" > $D/figure.log 2>&1; then
    echo "PASS signoff figure written: signoff.spec_mismatch_count $n"
else echo "FAIL signoff figure not written: $(cat $D/figure.log)"; fi
closing
