#!/usr/bin/env bash
# Damage tests of a missing or wrong kit (issue 22, item 6; brief row fault kit_missing), in a
# scratch copy of the repository's sources (tracked and new files of the working tree, no build/)
# in build/damage_kit/tree. Prints PASS/FAIL lines. Takes a few seconds.
#  a. PDK_ROOT unset, b. PDK_ROOT naming an empty folder nokit: `make` exits 2 with one line
#     naming the kit, and leaves no build/ (or an empty one)
#  c. ./dotaper verify CASE with PDK_ROOT=nokit: one line on stderr naming the kit, exit 2;
#     ./dotaper pick with PDK_ROOT unset still works (it reads committed fits)
#  d. tests/run.sh with PDK_ROOT unset: stops at once, one line, exit 2, no build/
#  e. a kit that lacks one file (the netgen setup): the check names that file
#  f. with the kit, the GDS, LEF and extraction recipes given a Magic that exits 0 but writes an
#     empty file, one that writes a cut stream and claims success, and the real Magic with a
#     magicrc that loads no technology: each fails naming the cell and leaves no output
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# the makes below are a user's top-level make, not sub-makes of `make test` (whose MAKELEVEL and
# MAKEFLAGS would make them print "Entering directory" lines around the one line)
unset MAKELEVEL MAKEFLAGS MFLAGS MAKEOVERRIDES
# d runs the scratch copy's tests/run.sh, which must stop before it runs anything, this script too
# (its one check then, and its end)
if [ -n "${DAMAGE_KIT_INNER:-}" ]; then
    plan 1
    echo "FAIL [fault kit_missing] tests/run.sh with the kit missing did not stop at its kit check (it ran tests/damage_kit.sh)"
    closing; exit 0
fi
# a, b, b2, c, pick, d; e and just inside; f: the plan, 3 empty outputs, the real Magic after
# them, the cut stream, the magicrc without technology (GDS, named, LEF, extraction)
N=18
plan $N
S=$PWD/build/damage_kit; T=$S/tree
rm -rf $S; mkdir -p $T $S/nokit $S/bin
git ls-files -z --cached --others --exclude-standard | tar --null --ignore-failed-read -T - -cf - 2>/dev/null | tar -x -C $T
if ! { [ -f $T/Makefile ] && [ -f $T/flow/kitcheck.sh ]; }; then
    # no check can run: each fails
    for i in $(seq $N); do echo "FAIL damage kit: no scratch copy of the sources in $T (check $i of $N not run)"; done
    closing; exit 0
fi
rm -rf $T/build
cell=dotaper_inv_hv_1
case1=$(ls tests/cases/picker | head -n 1)

# one CASE WHAT RC OUTFILE [want]: exit 2, exactly one line, naming the kit (and WANT), no build/
one() { local c=$1 what=$2 rc=$3 out=$4 want=${5:-} n; n=$(wc -l < $out)
    if [ "$rc" = 2 ] && [ "$n" = 1 ] && grep -q 'kit not found: PDK_ROOT' $out && grep -qF -- "$want" $out \
       && { [ ! -e $T/build ] || [ -z "$(ls -A $T/build)" ]; }; then
        echo "PASS $c$what: exit 2, one line: $(cat $out)"
    else echo "FAIL $c$what: exit $rc, $n lines, build/ $(ls -A $T/build 2>/dev/null | wc -l) entries: $(head -n 3 $out | tr '\n' '|')"; fi
    rm -rf $T/build; }

# a, b: make
(cd $T && env -u PDK_ROOT timeout 60 make > $S/a.out 2>&1); one "[fault kit_missing] " "make with PDK_ROOT unset" $? $S/a.out "PDK_ROOT is not set"
(cd $T && PDK_ROOT=$S/nokit timeout 60 make > $S/b.out 2>&1); one "[fault kit_missing] " "make with PDK_ROOT=nokit" $? $S/b.out "PDK_ROOT=$S/nokit has no ihp-sg13g2/"
(cd $T && PDK_ROOT=$S/nokit DAMAGE_KIT_INNER=1 timeout 60 make test > $S/b2.out 2>&1); one "" "make test with PDK_ROOT=nokit" $? $S/b2.out "nokit"
# c: the picker's proof
(cd $T && PDK_ROOT=$S/nokit ./dotaper verify tests/cases/picker/$case1 > $S/c.stdout 2> $S/c.out); rc=$?
if [ -s $S/c.stdout ]; then echo "FAIL [fault kit_missing] dotaper verify $case1 with PDK_ROOT=nokit printed on stdout: $(head -n 2 $S/c.stdout | tr '\n' '|')"
else one "[fault kit_missing] " "./dotaper verify $case1 with PDK_ROOT=nokit" $rc $S/c.out "nokit"; fi
# ./dotaper pick reads only committed fits: it needs no kit
(cd $T && env -u PDK_ROOT ./dotaper pick --cin 16f --cl 5p > $S/p.out 2>&1); rc=$?
[ $rc = 0 ] && grep -q '^   fingers ' $S/p.out && echo "PASS ./dotaper pick with PDK_ROOT unset still picks: $(grep -m1 '^   fingers ' $S/p.out | tr -s ' ')" \
    || echo "FAIL ./dotaper pick with PDK_ROOT unset: exit $rc: $(head -n 2 $S/p.out | tr '\n' '|')"
# d: the test runner (bounded, as the makes above: a runner that does not stop would build the whole tree)
(cd $T && env -u PDK_ROOT DAMAGE_KIT_INNER=1 timeout 60 bash tests/run.sh > $S/d.out 2>&1); one "[fault kit_missing] " "tests/run.sh with PDK_ROOT unset" $? $S/d.out "PDK_ROOT is not set"

# e: a kit holding every file the check lists but the netgen setup (links to the real kit)
miss=ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
while read -r f; do
    case $f in PDK_ROOT/*) f=${f#PDK_ROOT/}; [ "$f" = $miss ] && continue
        mkdir -p $S/partkit/$(dirname $f); ln -s "$PDK_ROOT/$f" $S/partkit/$f;; esac
done < <(bash flow/kitcheck.sh --list)
(cd $T && PDK_ROOT=$S/partkit make -n > $S/e.out 2>&1); rc=$?
if [ $rc = 2 ] && [ "$(wc -l < $S/e.out)" = 1 ] && grep -q "PDK_ROOT=$S/partkit has no $miss\.  Stop\.$" $S/e.out; then
    echo "PASS [limit kit_missing] kit lacking one file (the netgen setup): make exits 2 naming it: $(cat $S/e.out)"
else echo "FAIL [limit kit_missing] kit lacking the netgen setup not named (exit $rc): $(head -n 3 $S/e.out | tr '\n' '|')"; fi
# just inside: the same linked kit with that one file added passes the check
mkdir -p $S/partkit/$(dirname $miss); ln -s "$PDK_ROOT/$miss" $S/partkit/$miss
(cd $T && PDK_ROOT=$S/partkit make -n $cell-nothing-to-do > $S/e2.out 2>&1)
if ! grep -q "kit not found" $S/e2.out && PDK_ROOT=$S/partkit bash flow/kitcheck.sh 2> $S/e3.out; then
    echo "PASS [limit kit_missing] the linked kit with every listed file passes the check"
else echo "FAIL [limit kit_missing] the linked kit with every listed file is refused: $(cat $S/e2.out $S/e3.out | head -n 2 | tr '\n' '|')"; fi

# f: outputs of a Magic that exits 0 without doing its job are never kept
B=build/cells/$cell
(cd $T && make -n $B/raw.gds > $S/f0.out 2>&1) && grep -q 'flow/gds.tcl' $S/f0.out \
    && echo "PASS with the kit the check passes: make -n $B/raw.gds plans the GDS run" \
    || echo "FAIL with the kit make -n $B/raw.gds did not plan the GDS run: $(head -n 2 $S/f0.out | tr '\n' '|')"
cat > $S/bin/magic <<'EOF'
#!/bin/sh
# fake Magic: exits 0; FAKE=empty writes an empty output, FAKE=cut a cut GDS stream and claims success
out=${OUT:-${OUTDIR:-.}/${CELL}_lvs.spice}
case $FAKE in
    empty) : > "$out" ;;
    cut) head -c 1000 "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds" > "$out"; echo "gds.tcl: wrote $CELL" ;;
esac
exit 0
EOF
chmod +x $S/bin/magic
printf 'puts "empty magicrc: no technology"\n' > $S/empty.magicrc
# gone CASE GOAL PATTERN OUTPUT... : make GOAL fails, says PATTERN naming the cell, and no OUTPUT is left
# (and, when $also is set, a line of the output matches it)
also=""
gone() { local c=$1 goal=$2 pat=$3; shift 3; local left=""
    for o in "$@"; do [ -e $T/$o ] && left="$left $o"; done
    if [ -n "$also" ] && ! grep -q "$also" $S/out; then echo "FAIL $c: $goal: no line '$also': $(grep -m1 "^$pat $cell" $S/out)"
    elif [ "$(cat $S/rc)" != 0 ] && grep -q "^$pat $cell: FAIL" $S/out && [ -z "$left" ]; then
        echo "PASS $c: $goal fails, nothing kept: $(grep -m1 "^$pat $cell: FAIL" $S/out)"
    else echo "FAIL $c: $goal exit $(cat $S/rc), kept:${left:- nothing}: $(grep -v '^make' $S/out | head -n 2 | tr '\n' '|')"; fi
    also=""; }
mk() { (cd $T && "$@" > $S/out 2>&1; echo $? > $S/rc); }
mk env FAKE=empty PATH=$S/bin:$PATH make -k $B/raw.gds $B/cell.lef $B/lvs.spice
gone "GDS from a Magic writing an empty file" $B/raw.gds GDS $B/raw.gds
gone "LEF from a Magic writing an empty file" $B/cell.lef LEF $B/cell.lef $B/cell.lef.new
gone "extraction by a Magic writing an empty netlist" $B/lvs.spice EXTRACT $B/lvs.spice $B/pex.spice
# nothing of the failed run stands in the way once Magic works again (no make clean)
mk make $B/cell.gds
[ "$(cat $S/rc)" = 0 ] && [ -s $T/$B/cell.gds ] && echo "PASS after the failed GDS run, make $B/cell.gds with the real Magic builds it (no make clean)" \
    || echo "FAIL after the failed GDS run, make $B/cell.gds with the real Magic: exit $(cat $S/rc): $(grep -v '^make' $S/out | head -n 2 | tr '\n' '|')"
rm -rf $T/build
mk env FAKE=cut PATH=$S/bin:$PATH make $B/raw.gds
also="^GDS $cell: FAIL .*not a complete stream"
gone "GDS from a Magic writing a cut stream and claiming success, named as such" $B/raw.gds GDS $B/raw.gds
rm -rf $T/build
mk make -k RC=$S/empty.magicrc $B/raw.gds $B/cell.lef $B/lvs.spice
gone "GDS by Magic with a magicrc loading no technology" $B/raw.gds "GDS" $B/raw.gds
grep -q "^GDS $cell: FAIL technology is 'minimum'" $S/out \
    && echo "PASS GDS without the kit's technology names it: $(grep -m1 "^GDS $cell: FAIL" $S/out)" \
    || echo "FAIL GDS without the kit's technology not named: $(grep -m1 "^GDS $cell" $S/out)"
gone "LEF by Magic with a magicrc loading no technology" $B/cell.lef LEF $B/cell.lef $B/cell.lef.new
gone "extraction by Magic with a magicrc loading no technology" $B/lvs.spice EXTRACT $B/lvs.spice $B/pex.spice
closing
