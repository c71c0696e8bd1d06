#!/usr/bin/env bash
# Damage tests of the study: a copy of study/variants.tcl whose area-capped variant is made the same
# chain as the tapered one must FAIL the distinct-variants check naming both; and (issue 41) the
# independent check (study/indep.tcl) must fail on a copy of the session's deck whose return
# inductors are L/10 (the issue's escape), naming the element, and on copies of the report with one
# figure of the reference (typ, package supply) halved or doubled, one per figure type.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# 1 variants check, 1 deck copy, 7 figure types
plan 9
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
closing
