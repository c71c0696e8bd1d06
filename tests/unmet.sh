#!/usr/bin/env bash
# The unmet list (flow/unmet.tcl), the figure writer (flow/figure.tcl) and make release
# (flow/release.sh). The checker runs on the fixture of tests/cases/unmet (a tiny brief,
# results, figures, stamp list and views): each row must come out met or unmet as
# tests/cases/unmet/expect.tsv says, naming what is missing. Then make release must refuse
# while the list holds a row (fixture lists, and the repository's own list of the last run),
# and pack lib/ and docs/ when the list is empty. One PASS/FAIL line per case.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
F=tests/cases/unmet
W=build/unmet_test
# the rows of expect.tsv, one check each (comment and blank rows skipped)
rows=()
while IFS=$'\t' read -r row want text what; do
    case "$row" in \#*|"") continue;; esac
    rows+=("$row"$'\t'"$want"$'\t'"$text"$'\t'"$what")
done < $F/expect.tsv
# each row, the row count; 6 bad inputs; the figure writer; 4 fixture releases; the repository's
# release; 2 figures from results lines
plan $((${#rows[@]} + 1 + 6 + 1 + 4 + 1 + 2))
rm -rf $W; mkdir -p $W
# the fixture's repository: its views, and the build outputs the checker reads
cp -r $F/root $W/root
mkdir -p $W/root/build/array $W/root/build/block
cp $F/array.cells $W/root/build/array/array.cells
cp $F/block.def.txt $W/root/build/block/block.def
if tclsh flow/unmet.tcl -root $W/root -brief $F/brief.tsv -results $F/results.txt -figures $F/figures \
        -stamps $F/stamps.txt -out $W/unmet.tsv > $W/unmet.out 2> $W/unmet.err; then
    for r in "${rows[@]}"; do
        IFS=$'\t' read -r row want text what <<<"$r"
        kind=${row%% *}; id=${row#* }
        got=$(awk -F'\t' -v k="$kind" -v i="$id" '$1 == k && $2 == i' $W/unmet.tsv)
        if [ "$want" = met ]; then
            if [ -z "$got" ]; then echo "PASS unmet checker: $what ($id met)"
            else echo "FAIL unmet checker: $what: $id listed as unmet: $(cut -f4 <<<"$got")"; fi
        elif [ -z "$got" ]; then echo "FAIL unmet checker: $what: $id not listed"
        elif [[ "$(cut -f4 <<<"$got")" == *"$text"* ]]; then echo "PASS unmet checker: $what ($id: $(cut -f4 <<<"$got"))"
        else echo "FAIL unmet checker: $what: $id listed without '$text': $(cut -f4 <<<"$got")"; fi
    done
    n=$(grep -c . $W/unmet.tsv); e=$(grep -v '^#' $F/expect.tsv | awk -F'\t' '$2 == "unmet"' | grep -c .)
    if [ "$n" = "$e" ] && grep -qx "unmet: $n of $(grep -v '^#' $F/brief.tsv | grep -c .) rows ($W/unmet.tsv)" $W/unmet.out; then
        echo "PASS unmet checker: $n unmet rows listed, no other, and counted in its header line"
    else echo "FAIL unmet checker: $n rows listed ($e expected) or header wrong: $(head -n1 $W/unmet.out)"; fi
else
    # the checker failed: every check of the block fails with it
    rc=$?
    for r in "${rows[@]}"; do echo "FAIL unmet checker: ${r%%$'\t'*}: no list, the checker on the fixture exit $rc ($(head -n1 $W/unmet.err))"; done
    echo "FAIL unmet checker on the fixture: exit $rc ($(head -n1 $W/unmet.err))"
fi
# bad input: one line on stderr, exit 2
chk2() { local what=$1; shift; "$@" > $W/bad.out 2> $W/bad.err; rc=$?
    if [ $rc = 2 ] && [ "$(wc -l < $W/bad.err)" = 1 ] && [ ! -s $W/bad.out ]; then echo "PASS $what: exit 2, $(cat $W/bad.err)"
    else echo "FAIL $what: exit $rc, $(wc -l < $W/bad.err) lines on stderr ($(head -n1 $W/bad.err))"; fi; }
chk2 "unmet checker, unknown option" tclsh flow/unmet.tcl -bogus x
chk2 "unmet checker, missing brief" tclsh flow/unmet.tcl -brief $W/nothere.tsv -out $W/x.tsv
printf 'cell\tx\n' > $W/short.tsv
chk2 "unmet checker, brief row of two columns" tclsh flow/unmet.tcl -brief $W/short.tsv -out $W/x.tsv
chk2 "figure writer, id not in the brief" tclsh flow/figure.tcl fo4.no_such_row 1 here
chk2 "figure writer, value not a number" env FIGURE_DIR=$W/figs tclsh flow/figure.tcl fo4.inv_hv_1.typ_ps 16O here
chk2 "figure writer, missing argument" tclsh flow/figure.tcl fo4.inv_hv_1.typ_ps 160
# the figure writer: one line per figure, rewritten by a re-run; -drop removes it
FIGURE_DIR=$W/figs tclsh flow/figure.tcl fo4.inv_hv_1.typ_ps 170 "first run"
FIGURE_DIR=$W/figs tclsh flow/figure.tcl fo4.inv_hv_1.typ_ps 161.5 "second run"
if [ "$(cat $W/figs/fo4.inv_hv_1.typ_ps.tsv)" = $'fo4.inv_hv_1.typ_ps\t161.5\tsecond run' ]; then
    FIGURE_DIR=$W/figs tclsh flow/figure.tcl -drop fo4.inv_hv_1.typ_ps
    if [ ! -e $W/figs/fo4.inv_hv_1.typ_ps.tsv ]; then echo "PASS figure writer: one line id/value/where, replaced by a re-run, removed by -drop"
    else echo "FAIL figure writer: -drop left $W/figs/fo4.inv_hv_1.typ_ps.tsv"; fi
else echo "FAIL figure writer: $W/figs/fo4.inv_hv_1.typ_ps.tsv holds '$(cat $W/figs/fo4.inv_hv_1.typ_ps.tsv 2>/dev/null)'"; fi
# make release on fixture lists: refuses naming every row; packs when the list is empty.
# flow/release.sh exits 1 on a refusal; make reports it ("Error 1") and exits 2
refused() { [ "$1" != 0 ] && grep -q 'release\] Error 1$' <<<"$2"; }
printf 'figure\tfx.a\t<= 5\t6 (fixture)\tfixture\nfault\tfx_b\tcaught\tnot built (no limit case)\tfixture\n' > $W/rel_unmet.tsv
: > $W/rel_results.txt
out=$(UNMET=$W/rel_unmet.tsv RESULTS=$W/rel_results.txt RELEASE_DIR=$W/release make -s release 2>&1); rc=$?
if refused $rc "$out" && grep -q '^  figure fx.a ' <<<"$out" && grep -q '^  fault fx_b ' <<<"$out" && [ ! -d $W/release ]; then
    echo "PASS [feature release.refused_while_unmet] make release refuses a list of 2 rows (exit $rc), naming each: $(head -n1 <<<"$out")"
else echo "FAIL [feature release.refused_while_unmet] make release on a list of 2 rows: exit $rc, packed or rows not named: $(head -n1 <<<"$out")"; fi
out=$(UNMET=$W/none.tsv BRIEF=$F/brief.tsv RELEASE_DIR=$W/release make -s release 2>&1); rc=$?
if refused $rc "$out" && [ "$(grep -c '^  ' <<<"$out")" = "$(grep -v '^#' $F/brief.tsv | grep -c .)" ] && [ ! -d $W/release ]; then
    echo "PASS make release without an unmet list refuses naming every row of the brief: $(head -n1 <<<"$out")"
else echo "FAIL make release without an unmet list: exit $rc: $(head -n1 <<<"$out")"; fi
: > $W/empty.tsv; echo "FAIL something" > $W/fail_results.txt; touch -d '1 minute ago' $W/fail_results.txt
out=$(UNMET=$W/empty.tsv RESULTS=$W/fail_results.txt RELEASE_DIR=$W/release make -s release 2>&1); rc=$?
if refused $rc "$out" && grep -q 'FAIL lines' <<<"$out" && grep -q '^  FAIL something' <<<"$out" && [ ! -d $W/release ]; then echo "PASS make release refuses an empty list of a run with a FAIL line: $(head -n1 <<<"$out")"
else echo "FAIL make release packed after a run with a FAIL line (exit $rc)"; fi
echo "PASS something" > $W/ok_results.txt; touch -d '1 minute ago' $W/ok_results.txt
out=$(UNMET=$W/empty.tsv RESULTS=$W/ok_results.txt RELEASE_DIR=$W/release make -s release 2>&1); rc=$?
tgz=$(ls $W/release/dotaper-*.tar.gz 2>/dev/null)
if [ $rc = 0 ] && [ -n "$tgz" ] && tar tzf "$tgz" | grep -q '^dotaper-[^/]*/lib/dotaper_hv.lef$' && tar tzf "$tgz" | grep -q '^dotaper-[^/]*/docs/'; then
    echo "PASS make release with an empty list packs lib/ and docs/: $(basename "$tgz")"
else echo "FAIL make release with an empty list: exit $rc, $(tail -n1 <<<"$out")"; fi
# the repository's own list (build/unmet.tsv of the last run; none: every row of the brief): make
# release must refuse naming exactly its rows while it holds any
if [ -f build/unmet.tsv ]; then want=$(grep -c . build/unmet.tsv); else want=$(grep -v '^#' spec/brief.tsv | grep -c .); fi
out=$(RELEASE_DIR=$W/release_repo make -s release 2>&1); rc=$?
rows=$(grep -c '^  ' <<<"$out")
if [ "$want" -gt 0 ]; then
    if refused $rc "$out" && [ "$rows" = "$want" ] && [ ! -d $W/release_repo ]; then echo "PASS [feature release.refused_while_unmet] make release refuses (flow/release.sh exit 1) naming the $rows rows of the last list: $(head -n1 <<<"$out")"
    else echo "FAIL [feature release.refused_while_unmet] make release: exit $rc, $rows rows named of $want: $(head -n1 <<<"$out")"; fi
elif refused $rc "$out" || [ -n "$(ls $W/release_repo/dotaper-*.tar.gz 2>/dev/null)" ]; then
    echo "PASS make release with the empty list of the last run: $(head -n1 <<<"$out")"
else echo "FAIL make release with the empty list of the last run: exit $rc: $(head -n1 <<<"$out")"; fi
# figures from results lines (flow/figures.tcl): the least buffer-pair gain, FAIL lines included;
# resim lines of one cell only give no figure (every cell and corner is needed)
rm -rf $W/figs2
out=$(FIGURE_DIR=$W/figs2 tclsh flow/figures.tcl -results $F/figresults.txt buf.pair_speedup_min_pct resim.delay_error_max_pct 2>&1); rc=$?
v=$(cut -f2 $W/figs2/buf.pair_speedup_min_pct.tsv 2>/dev/null)
if [ "$v" = 10.00 ]; then echo "PASS figures: buf.pair_speedup_min_pct is the least pair gain, from a FAIL line too ($v %)"
else echo "FAIL figures: buf.pair_speedup_min_pct '$v', expected 10.00 ($out)"; fi
if [ ! -e $W/figs2/resim.delay_error_max_pct.tsv ] && grep -q "^figure resim.delay_error_max_pct: not measured" <<<"$out"; then
    echo "PASS figures: resim.delay_error_max_pct not written from the lines of one cell ($(grep '^figure resim' <<<"$out"))"
else echo "FAIL figures: resim.delay_error_max_pct written from an incomplete set of lines ($out)"; fi
closing
