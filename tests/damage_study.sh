#!/usr/bin/env bash
# Damage tests of the study: a copy of study/variants.tcl whose area-capped variant is made the same
# chain as the tapered one must FAIL the distinct-variants check naming both; and (issue 41) the
# independent check (study/indep.tcl) must fail on a copy of the session's deck whose return
# inductors are L/10 (the issue's escape), naming the element, and on copies of the report with one
# figure of the reference (typ, package supply) halved or doubled, one per figure type. Issue 47:
# every row is checked, not the reference and v1 alone: the case c-study-rows (tests/fixtures/, a
# copy of the shared case: the v2-areacap grid delay x0.5, the v3-staggered package peak IDD e2 x2
# and the droop of every typ decap-sweep row x0.5) must fail naming exactly those rows, made both on
# the committed report (the fixture) and on this build's report (the same three edits); a report
# short by one chain row or one sweep row, a chain's area x2 and a "vs ref" percentage x2 must fail.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# 1 variants check, 1 deck copy, 7 figure types, issue 47: 2 case runs, 2 short reports, area, vs-ref
plan 15
D=build/damage_study; rm -rf $D; mkdir -p $D
tclsh - > $D/variants_dup.tcl <<'TCL'
source study/variants.tcl
set v1 [lsearch -inline -index 0 $variants v1-tapered]
set i [lsearch -index 0 $variants v2-areacap]
lset variants $i 1 [lindex $v1 1]
lset variants $i 2 [lindex $v1 2]
puts "set variants [list $variants]"
puts "set reference [list $reference]\nset reference_delay $reference_delay"
TCL
out=$(VARIANTS=$D/variants_dup.tcl tclsh study/study.tcl distinct 2>&1); rc=$?
if [ $rc -ne 0 ] && grep -q "FAIL.*v1-tapered and v2-areacap are the same chain" <<<"$out"; then
    echo "PASS damage study variants (v2-areacap made equal to v1-tapered) caught: $out"
else echo "FAIL damage study variants (v2-areacap made equal to v1-tapered) NOT caught (rc=$rc): $out"; fi
# issue 41: the session's deck with every return inductor L/10 (LG_*); the figures of the report as they are
R=build/docs/study.md; K=build/study/table_typ.sp
if [ -f $R ] && [ -f $K ]; then
    awk '$1 ~ /^LG_/ { $4 = $4 / 10 } { print }' $K > $D/table_typ_lg10.sp
    out=$(tclsh study/indep.tcl typ $R $D/table_typ_lg10.sp build/study/indep 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "^FAIL study supply elements typ: .*LG_[a-z0-9_]*_package = 2e-10, the report states 2e-09" <<<"$out"; then
        echo "PASS damage study return inductor L/10 in the deck caught by the supply-element check: $(grep -m1 '^FAIL study supply' <<<"$out" | cut -c1-200)"
    else echo "FAIL damage study return inductor L/10 in the deck NOT caught (rc=$rc): $(tail -n1 <<<"$out" | cut -c1-200)"; fi
    # one figure type at a time in the reference's typ package row: x2 (x0.5 for the delay, so the
    # change is not within the other rows' spread)
    for f in "4 0.5 delay" "6 2 peak IDD" "7 2 Q" "8 2 droop" "9 2 overshoot" "10 2 ground bounce" "11 2 rail collapse"; do
        set -- $f; col=$1; k=$2; shift 2; what="$*"
        awk -v col=$col -v k=$k 'BEGIN { FS = OFS = "|" } /^## typ/ { sec = 1 } /^## slow/ { sec = 0 }
            sec && $2 ~ /^ ref-leastarea $/ && $3 ~ /^ package $/ && !done { n = split($(col+2), a, "/"); s = ""
                for (i = 1; i <= n; i++) { v = a[i]; gsub(/ /, "", v); s = s (i > 1 ? " / " : " ") (v * k) }; $(col+2) = s " "; done = 1 } { print }' $R > $D/study_x.md
        if cmp -s $R $D/study_x.md; then echo "FAIL damage study $what x$k in the report: copy unchanged"; continue; fi
        out=$(tclsh study/indep.tcl typ $D/study_x.md $K build/study/indep ref-leastarea 2>&1); rc=$?
        if [ $rc -ne 0 ] && grep -q "^FAIL study indep ref-leastarea typ package: " <<<"$out"; then
            echo "PASS damage study $what x$k (reference, typ, package) caught: $(grep -m1 '^FAIL study indep ref-leastarea typ package' <<<"$out" | cut -c1-200)"
        else echo "FAIL damage study $what x$k (reference, typ, package) NOT caught (rc=$rc): $(tail -n1 <<<"$out" | cut -c1-200)"; fi
    done
else for i in 1 2 3 4 5 6 7 8; do echo "FAIL damage study (issue 41) not run: no $R or $K (make build/docs/study.md)"; done; fi
# issue 47: the failing rows of a run, one per line (the chain or sweep part of each FAIL line)
fails() { sed -n 's/^FAIL \(study [a-z-]* [^:]*\):.*/\1/p' <<<"$1" | grep -v '^study indep \(typ\|slow\)$' | sort; }
# the case's three edits on a report: typ section, v2-areacap grid delay x0.5, v3-staggered package
# peak IDD e2 x2, the droop column of every row of the typ decap sweep x0.5
edits() {
    awk 'BEGIN { FS = OFS = "|" } /^## / { sec = ($0 ~ /^## typ/) } /^### / { sw = sec && ($0 ~ /^### Decap sweep, typ/) }
        function num(x, k,   v) { v = x; gsub(/ /, "", v); return v * k }
        sec && !sw && $2 == " v2-areacap " && $3 == " grid " { $6 = sprintf(" %.1f ", num($6, 0.5)) }
        sec && !sw && $2 == " v3-staggered " && $3 == " package " { split($8, a, "/"); $8 = sprintf(" %s / %.2f ", num(a[1], 1) == int(num(a[1], 1)) ? num(a[1], 1) : sprintf("%.2f", num(a[1], 1)), num(a[2], 2)) }
        sw && $2 ~ /^ [0-9]+ $/ { $6 = sprintf(" %.0f ", num($6, 0.5)) } { print }' "$1"
}
want=$(printf '%s\n' "study indep sweep "{0,1,4,16,64,256,1024,4096,16384}" decap cells typ package" "study indep v2-areacap typ grid" "study indep v3-staggered typ package" "study vs-ref columns typ" | sort)
if [ -f $R ] && [ -f $K ]; then
    edits $R > $D/study_rows.md
    out=$(tclsh study/indep.tcl typ $D/study_rows.md $K build/study/indep 2>&1); rc=$?
    got=$(fails "$out")
    if [ $rc = 1 ] && [ "$got" = "$want" ]; then
        echo "PASS damage study: the case's three edits on this build's report fail exactly the edited rows ($(wc -l <<<"$got") rows: v2-areacap grid delay, v3-staggered package peak IDD, 9 sweep rows, the vs-ref columns)"
    else echo "FAIL damage study: the case's three edits on this build's report (rc=$rc): failed [$(tr '\n' ';' <<<"$got")], want [$(tr '\n' ';' <<<"$want")]"; fi
    F=tests/fixtures/c-study-rows/study_rows.md
    out=$(tclsh study/indep.tcl typ $F $K build/study/indep 2>&1); rc=$?
    got=$(fails "$out"); miss=$(comm -13 <(printf '%s\n' "$got") <(printf '%s\n' "$want"))
    if [ $rc = 1 ] && [ -z "$miss" ]; then
        echo "PASS damage study: case c-study-rows (the committed report with three edits) fails naming each edited row: $(grep -c . <<<"$got") rows failed"
    else echo "FAIL damage study: case c-study-rows (rc=$rc) does not fail on [$(tr '\n' ';' <<<"$miss")]"; fi
    # a report short by one chain row (v3-staggered grid) and one short by one sweep row (64 cells)
    for cut in "v3-staggered grid@^[|] v3-staggered [|] grid [|]@deck circuit v3_staggered_grid: no row in the report" "sweep 64@^[|] 64 [|] @deck sweep circuit sweep_d64_package (64 decap cells): no row"; do
        IFS='@' read -r what re msg <<<"$cut"
        awk -v re="$re" '/^## / { sec = ($0 ~ /^## typ/) } !(sec && $0 ~ re) { print }' $R > $D/short.md
        out=$(tclsh study/indep.tcl typ $D/short.md $K build/study/indep ref-leastarea 2>&1); rc=$?
        if [ $rc = 1 ] && grep -q "^FAIL study circuits typ: .*$msg" <<<"$out"; then echo "PASS damage study: report without its $what row (typ) fails: $(grep -m1 '^FAIL study circuits' <<<"$out" | cut -c1-160)"
        else echo "FAIL damage study: report without its $what row (typ) NOT caught (rc=$rc): $(grep -m1 'circuits' <<<"$out" | cut -c1-160)"; fi
    done
    # v1-tapered's area x2 (typ, package row), and its "vs ref" delay percentage x2
    for f in "3 2 area|^FAIL study areas typ: .*v1-tapered/package area" "5 2 vs ref|^FAIL study vs-ref columns typ: .*v1-tapered/package vsref"; do
        IFS='|' read -r spec re <<<"$f"; set -- $spec; col=$1; k=$2; shift 2; what="$*"
        awk -v col=$col -v k=$k 'BEGIN { FS = OFS = "|" } /^## typ/ { sec = 1 } /^## slow/ { sec = 0 }
            sec && $2 == " v1-tapered " && $3 == " package " { v = $(col+2); gsub(/[ %+]/, "", v); $(col+2) = sprintf(col == 5 ? " %+.1f %% " : " %.1f ", v * k) } { print }' $R > $D/study_x.md
        out=$(tclsh study/indep.tcl typ $D/study_x.md $K build/study/indep ref-leastarea 2>&1); rc=$?
        if [ $rc = 1 ] && grep -q "$re" <<<"$out"; then echo "PASS damage study: v1-tapered $what x$k (typ, package) caught: $(grep -m1 "$re" <<<"$out" | cut -c1-160)"
        else echo "FAIL damage study: v1-tapered $what x$k (typ, package) NOT caught (rc=$rc): $(tail -n1 <<<"$out" | cut -c1-160)"; fi
    done
else for i in 1 2 3 4 5 6; do echo "FAIL damage study (issue 47) not run: no $R or $K (make build/docs/study.md)"; done; fi
closing
