#!/usr/bin/env bash
# The template's numbers stated as tech/template.tcl sets them (tests/template_doc.tcl), and a
# template whose tap interval moved (36 -> 40 um) must fail that statement.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# the 7 statements of tests/template_doc.tcl (its list want: site, height, rails, vertical and
# horizontal tracks, NWell edge, tap interval), the damaged template
plan 8
tclsh tests/template_doc.tcl
D=build/damage_tpl; mkdir -p $D
sed 's/^\(    variable tap_max *\)36.0/\140.0/' tech/template.tcl > $D/template.tcl
out=$(tclsh tests/template_doc.tcl $D/template.tcl); rc=$?
if cmp -s tech/template.tcl $D/template.tcl; then echo "FAIL template damage not applied (tap_max 36.0 not found)"
elif [ $rc != 0 ] && [ "$(grep -c '^FAIL' <<<"$out")" = 1 ] && grep -q '^FAIL.*tap_interval' <<<"$out"; then
    echo "PASS damage template tap interval 36 -> 40 um caught: $(grep '^FAIL' <<<"$out" | sed 's/^FAIL \[feature [^]]*\] //')"
else echo "FAIL damage template tap interval 36 -> 40 um NOT caught (rc=$rc)"; fi
closing
