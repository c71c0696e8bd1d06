#!/usr/bin/env bash
# Damage tests of the layout generator check (build/gen/gen.ok: layout/gen.tcl regenerates every
# cell, flow/gencmp.tcl compares with the committed .mag but the timestamp line). Copies and
# generated layouts go to build/damage_gen (never the sources); fixtures in tests/cases/gen.
# (a) a copy of the committed tree with one rectangle of one cell changed: the comparison fails
#     naming that cell, and only it; (b) the generator asked for an unknown cell exits non-zero
#     with one line naming it; (c) a cell whose drawing raises an error: exit non-zero, one line
#     naming it, the other cells still written; (d) the comparison's boundary on fixtures:
#     0 differing cells passes, 1 (one coordinate one unit off, or a cell not produced) fails.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# (a) 1; (b) unknown cell, malformed SPEC; (c) drawing error, unknown procedure; (d) 3 fixture
# cases, a missing folder
plan 9
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
D=build/damage_gen; rm -rf $D; mkdir -p $D
F=tests/cases/gen
# gen VAR=VALUE...: the generator with only these of its variables set (none inherited)
unset SPEC CELLS MAGOUT GENDEBUG
gen() { env "$@" $MAGIC layout/gen.tcl; }

# (a) one rectangle of a copy of dotaper_nand2_hv_1 made 2 units (10 nm) taller
c=dotaper_nand2_hv_1
for f in cells/*/*.mag; do n=$(basename "$f" .mag); mkdir -p $D/cells/$n; cp "$f" $D/cells/$n/; done
awk '/^<< metal1 >>/ { m = 1; print; next } m && /^rect / && !done { $5 += 2; done = 1 } { print }' \
    cells/$c/$c.mag > $D/cells/$c/$c.mag
ndiff=$(diff cells/$c/$c.mag $D/cells/$c/$c.mag | grep -c '^>')
if [ "$ndiff" != 1 ]; then echo "FAIL damage generator_drift: the copy of $c has $ndiff changed lines, not 1 (see $D/cells/$c)"
else
    gen MAGOUT=$PWD/$D/mag > $D/gen.log 2>&1; grc=$?
    out=$(tclsh flow/gencmp.tcl $D/cells $D/mag 2>&1); rc=$?
    last=$(tail -n 1 <<<"$out")
    if [ $grc -ne 0 ]; then echo "FAIL damage generator_drift: the generator failed (exit $grc, see $D/gen.log)"
    elif [ $rc -eq 1 ] && grep -q "^GEN $c: .*differs" <<<"$out" && grep -q "^GEN: 1 of [0-9]* layouts differ .*: $c\$" <<<"$last"; then
        echo "PASS [fault generator_drift] a copy of the committed tree with one Metal1 rectangle of $c made 10 nm taller fails naming it, and only it: $(grep "^GEN $c" <<<"$out" | sed "s/.*: committed/committed/" | cut -c1-200)"
    else echo "FAIL damage generator_drift: one rectangle of $c changed NOT caught as that one cell (rc=$rc): $(cut -c1-200 <<<"$last")"; fi
fi

# (b) an unknown cell name: exit 2 before drawing, one line naming it
out=$(gen CELLS="dotaper_inv_hv_1 nokit_cell" MAGOUT=$PWD/$D/unknown 2>&1 >$D/unknown.log); rc=$?
if [ $rc -eq 2 ] && [ "$(wc -l <<<"$out")" = 1 ] && grep -q "nokit_cell" <<<"$out" && [ ! -e $D/unknown ]; then
    echo "PASS generator: an unknown cell in CELLS exits 2 with one line, nothing drawn: $out"
else echo "FAIL generator: unknown cell nokit_cell gave exit $rc, stderr: $(head -c 300 <<<"$out")"; fi

# a malformed SPEC: exit 2, one line
out=$(gen SPEC="fix_x {draw_inv 1" CELLS=fix_x MAGOUT=$PWD/$D/badspec 2>&1 >$D/badspec.log); rc=$?
if [ $rc -eq 2 ] && [ "$(wc -l <<<"$out")" = 1 ] && grep -q "bad SPEC" <<<"$out"; then echo "PASS generator: a malformed SPEC exits 2 with one line: $out"
else echo "FAIL generator: malformed SPEC gave exit $rc, stderr: $(head -c 300 <<<"$out")"; fi

# (c) an error inside a cell's drawing (tests/cases/gen/bad_spec), between two good cells
spec=$(cat $F/bad_spec); n=${spec%% *}
out=$(gen SPEC="$spec" CELLS="dotaper_inv_hv_1 $n dotaper_tap_hv" MAGOUT=$PWD/$D/draw 2>&1 >$D/draw.log); rc=$?
err=$(grep "^ERROR " <<<"$out")
if [ $rc -eq 1 ] && [ "$(grep -c . <<<"$err")" = 1 ] && grep -q "^ERROR $n: " <<<"$err" && [ ! -e $D/draw/$n ] \
   && [ -s $D/draw/dotaper_inv_hv_1/dotaper_inv_hv_1.mag ] && [ -s $D/draw/dotaper_tap_hv/dotaper_tap_hv.mag ]; then
    echo "PASS generator: a drawing error exits 1 with one line naming the cell, not saved, the others drawn: $(cut -c1-200 <<<"$err")"
else echo "FAIL generator: drawing error in $n gave exit $rc, stderr: $(head -c 300 <<<"$out")"; fi
# an unknown drawing procedure in the spec is such an error too
out=$(gen SPEC="fix_noproc {draw_nothing 1}" CELLS=fix_noproc MAGOUT=$PWD/$D/noproc 2>&1 >$D/noproc.log); rc=$?
if [ $rc -eq 1 ] && grep -q "^ERROR fix_noproc: " <<<"$out"; then echo "PASS generator: a spec calling no drawing procedure exits 1 naming the cell: $(grep '^ERROR' <<<"$out" | cut -c1-200)"
else echo "FAIL generator: spec with an unknown procedure gave exit $rc, stderr: $(head -c 300 <<<"$out")"; fi

# (d) the comparison's boundary, on fixtures: 0 differing cells passes, 1 fails naming it
cmpcase() {  # folder want-rc want-last-line-regex text
    out=$(tclsh flow/gencmp.tcl $F/committed $F/$1 2>&1); rc=$?
    last=$(tail -n 1 <<<"$out")
    if [ $rc -eq $2 ] && grep -q "$3" <<<"$last"; then echo "PASS [limit generator_drift] $4: $last"
    else echo "FAIL limit generator_drift $4: exit $rc, $(cut -c1-200 <<<"$last")"; fi
}
cmpcase same 0 "^GEN: 0 of 2 layouts differ" "0 differing cells (the timestamp lines differ, nothing else) passes"
cmpcase drift 1 "^GEN: 1 of 2 layouts differ .*: fix_b\$" "1 differing cell (one coordinate 1 unit = 5 nm off) fails naming it"
cmpcase missing 1 "^GEN: 1 of 2 layouts differ .*: fix_b\$" "1 committed cell the generator does not produce fails naming it"
# bad input of the comparison: one line, exit 2
out=$(tclsh flow/gencmp.tcl $F/committed $D/nokit_folder 2>&1); rc=$?
if [ $rc -eq 2 ] && [ "$(wc -l <<<"$out")" = 1 ]; then echo "PASS gencmp: a missing folder exits 2 with one line: $out"
else echo "FAIL gencmp: missing folder gave exit $rc: $(head -c 300 <<<"$out")"; fi
closing
