#!/usr/bin/env bash
# Fault pin_labels_swapped (issue 22, item 2): two pin labels of a cell swapped, both LVS must
# fail naming the cell. Copies under build/damage_pinswap (never the sources), made as the flow
# makes them (flow/gds.tcl + flow/gds_post.py for the kit KLayout LVS, flow/extract.tcl for
# netgen):
#   dotaper_nand2_hv_1 with its A and B labels exchanged (topologically symmetric: only the
#     pin names tell; the kit deck's lvsdb alone said "match"),
#   dotaper_fill_hv_1 with its VDD and VSS rail labels exchanged (the device-less path),
# and, as a control, an unchanged copy of the nand2 through the same steps, which must match.
# Then the boundary cases of the two verdicts, with the texts of tests/cases/pinswap: judge() of
# flow/klvs.py (deck log + lvsdb problems) and lvs_verdict/lvs_nodev_verdict of flow/lvs.tcl
# (netgen report). Needs the tap's GDS (make build/cells/dotaper_tap_hv/cell.gds).
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# the copies: 2 controls that match, 2 LVS of each of the 2 swaps; the boundary cases of the two
# verdicts are planned by their programs (fed below)
plan 6
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
PY=$PYTHON_EXE
D=build/damage_pinswap; rm -rf $D; mkdir -p $D
C=tests/cases/pinswap
TAP=dotaper_tap_hv; TAPG=build/cells/$TAP/cell.gds; TAPC=cells/$TAP/$TAP.cdl
# caught TAG WHAT NAME CMD...: PASS [TAG] when CMD fails and its output names NAME with FAIL
# (and the last copy() changed its labels)
caught() {
    local tag=$1 what=$2 name=$3; shift 3
    out=$("$@" 2>&1); rc=$?
    if [ -n "$unchanged" ]; then echo "FAIL $tag $what NOT tested: $unchanged"
    elif [ $rc -eq 1 ] && grep -q "FAIL.*$name\|$name.*FAIL" <<<"$out"; then echo "PASS $tag $what caught: $(grep -m1 FAIL <<<"$out" | cut -c1-240)"
    else echo "FAIL $tag $what NOT caught (rc=$rc): $(tail -n1 <<<"$out" | cut -c1-240)"; fi
}
# matches WHAT CMD...: PASS when CMD exits 0 and says match (the control copies)
matches() {
    local what=$1; shift
    out=$("$@" 2>&1); rc=$?
    if [ $rc -eq 0 ] && grep -q ": match" <<<"$out"; then echo "PASS $what matches: $(tail -n1 <<<"$out")"
    else echo "FAIL $what does not match (rc=$rc): $(tail -n1 <<<"$out" | cut -c1-240)"; fi
}
# copy CELL DIR OLD NEW: the cell's .mag in DIR with the metal1 labels OLD and NEW exchanged
# (OLD = NEW: an unchanged copy), then its GDS and its extraction as the flow makes them;
# $unchanged says so when a swap changed nothing
unchanged=""
copy() {
    local c=$1 d=$2 a=$3 b=$4
    mkdir -p $d/mext
    sed -e "s/^\(rlabel metal1 .* \)$a\$/\1__TMP__/" -e "s/^\(rlabel metal1 .* \)$b\$/\1$a/" -e "s/__TMP__\$/$b/" \
        cells/$c/$c.mag > $d/$c.mag
    unchanged=""
    if [ "$a" != "$b" ] && cmp -s <(grep rlabel cells/$c/$c.mag) <(grep rlabel $d/$c.mag); then
        unchanged="the $a/$b label swap of $c changed nothing"; fi
    CELL=$c MAGDIR=$PWD/$d OUT=$d/raw.gds $MAGIC flow/gds.tcl > $d/gds.log 2>&1
    $PY flow/gds_post.py $d/raw.gds $d/cell.gds > $d/gds_post.log 2>&1
    CELL=$c MAGDIR=$PWD/$d OUTDIR=$d/mext $MAGIC flow/extract.tcl > $d/ext.log 2>&1
}
klvs() { $PY flow/klvs.py cell $1 $2/cell.gds $TAPG cells/$1/$1.cdl $TAPC $2/klvs; }
nlvs() { tclsh flow/lvs.tcl $1 $2/mext/${1}_lvs.spice cells/$1/$1.cdl $2/lvs.rpt; }

# fed WHAT: the output $out (exit status $rc) of a program that states its plan (PLAN n) before
# its cases: its PLAN and PASS/FAIL lines (one that stops later prints fewer than it planned); one
# FAIL line, planned here, when it stopped before stating its plan
fed() {
    if grep -q '^PLAN [0-9][0-9]*$' <<<"$out"; then grep '^PLAN [0-9][0-9]*$\|^PASS\|^FAIL' <<<"$out"
        [ $rc = 0 ] || echo "$1 stopped (exit $rc): $(tail -n1 <<<"$out" | cut -c1-240)"
    else plan 1; echo "FAIL $1 did not run (exit $rc): $(tail -n1 <<<"$out" | cut -c1-240)"; fi; }

if [ ! -f $TAPG ]; then
    for w in "unchanged copy, kit LVS" "unchanged copy, netgen LVS" "nand2 A/B swapped, kit LVS" "nand2 A/B swapped, netgen LVS" \
             "fill VDD/VSS swapped, kit LVS" "fill VDD/VSS swapped, netgen LVS"; do
        echo "FAIL damage pin labels swapped ($w): $TAPG not built (make $TAPG)"; done
else
    c=dotaper_nand2_hv_1
    copy $c $D/ctl A A
    matches "unchanged copy of $c, kit LVS" klvs $c $D/ctl
    matches "unchanged copy of $c, netgen LVS" nlvs $c $D/ctl
    copy $c $D/nand2 A B
    caught "[fault pin_labels_swapped]" "A/B labels swapped, kit KLayout LVS ($c)" $c klvs $c $D/nand2
    caught "[fault pin_labels_swapped]" "A/B labels swapped, netgen LVS ($c)" $c nlvs $c $D/nand2
    c=dotaper_fill_hv_1
    copy $c $D/fill VDD VSS
    caught "[fault pin_labels_swapped]" "VDD/VSS rail labels swapped, kit KLayout LVS ($c, no devices)" $c klvs $c $D/fill
    caught "[fault pin_labels_swapped]" "VDD/VSS rail labels swapped, netgen LVS ($c, no devices)" $c nlvs $c $D/fill
fi

# boundary cases of judge() (flow/klvs.py): deck log text + the lvsdb's problems
out=$($PY - "$C" 2>&1 <<'EOF'
import os, sys
sys.path.insert(0, "flow")
import klvs
C = sys.argv[1]
log = {k: open(os.path.join(C, f"deck_{k}.txt")).read() for k in ("match", "mismatch", "unfinished", "nodev")}
both = log["match"] + log["mismatch"]
cases = [  # (what, log, lvsdb problems, nodevice, expect a match)
    ("deck 'Netlists don't match', lvsdb all matched", log["mismatch"], [], False, False),
    ("deck 'Netlists match', lvsdb all matched", log["match"], [], False, True),
    ("deck 'Netlists match', one lvsdb mismatch", log["match"], ["net A (layout only)"], False, False),
    ("deck log cut before its verdict, lvsdb all matched", log["unfinished"], [], False, False),
    ("deck log with both verdict lines, lvsdb all matched", both, [], False, False),
    ("device-less cell, deck mismatch by design, pin checks clean", log["nodev"], [], True, True),
    ("device-less cell, deck mismatch by design, one pin check failed", log["nodev"], ["pins shorted between the taps: VDD VSS"], True, False),
    ("device-less cell, deck log cut before its verdict", log["unfinished"], [], True, False),
]
print(f"PLAN {len(cases)}")
for what, text, bad, nodev, want in cases:
    got = klvs.judge(text, bad, nodevice=nodev)
    ok = (not got) == want
    verdict = "match" if not got else "FAIL " + "; ".join(got)
    # the device modes' verdict is also the kit block LVS's (the floating-well damage, tests/damage_klvs.sh)
    tags = "[limit pin_labels_swapped]" + ("" if nodev else " [limit floating_well]")
    print(f"{'PASS' if ok else 'FAIL'} {tags} klvs judge: {what} -> {verdict}"
          + ("" if ok else f" (expected {'match' if want else 'FAIL'})"))
EOF
); rc=$?
fed "[limit pin_labels_swapped] [limit floating_well] klvs judge boundary cases (their inputs: $C/deck_*.txt)"

# boundary cases of netgen's report verdicts (flow/lvs.tcl), and the one-line markers alone:
# the clean nand2 report with one pin row marked **Mismatch** / one "(no matching pin)" row
sed '0,/^VDD .*|VDD/s//VDD                                        |VDD **Mismatch**/' $C/netgen_clean.rpt > $D/netgen_onemark.rpt
sed '0,/^VDD .*|VDD.*$/s//(no matching pin)                          |VDD/' $C/netgen_clean.rpt > $D/netgen_nomatch.rpt
sed 's/^Final result: Circuits match uniquely\.$/Netlists do not match.\nFinal result: Netlists do not match./' $C/netgen_clean.rpt > $D/netgen_netmis.rpt
out=$(tclsh /dev/stdin 2>&1 <<EOF
set argv {}
source flow/lvs.tcl
proc rd {f} { set h [open \$f]; set t [read \$h]; close \$h; return \$t }
proc case {what bad want {tags ""}} {
    set ok [expr {([llength \$bad] == 0) == \$want}]
    set v [expr {[llength \$bad] ? "FAIL [join \$bad {; }]" : "match"}]
    puts "[expr {\$ok ? "PASS" : "FAIL"}] \[limit pin_labels_swapped\]\$tags netgen verdict: \$what -> \$v[expr {\$ok ? "" : " (expected [expr {\$want ? "match" : "FAIL"}])"}]"
}
proc dev {r} { lvs_verdict [rd \$r] }
proc nodev {r l s} { lvs_nodev_verdict [rd \$r] [rd \$l] [rd \$s] }
# a net mismatch (a contact removed, an inner node cut: tests/damage.sh, tests/damage_dlyprog.sh)
set cut " \\[limit contact_removed\\] \\[limit inner_node_cut\\] \\[limit dlyprog_inner_cut\\]"
# what, the verdict (a command), match expected, more tags, the damaged copy of the clean
# report it reads ("": none; a copy equal to the clean report fails the case: the damage changed nothing)
set cases [list \
    [list "clean nand2 report" {dev $C/netgen_clean.rpt} 1 \$cut ""] \
    [list "clean nand2 report with its final result 'Netlists do not match.' (one net mismatch)" {dev $D/netgen_netmis.rpt} 0 \$cut $D/netgen_netmis.rpt] \
    [list "nand2 A/B swapped report" {dev $C/netgen_swap.rpt} 0 "" ""] \
    [list "inv report with one property error" {dev $C/netgen_prop.rpt} 0 "" ""] \
    [list "clean nand2 report with one pin row marked **Mismatch**" {dev $D/netgen_onemark.rpt} 0 "" $D/netgen_onemark.rpt] \
    [list "clean nand2 report with one (no matching pin) row" {dev $D/netgen_nomatch.rpt} 0 "" $D/netgen_nomatch.rpt] \
    [list "clean fill report and netlists (no devices)" {nodev $C/netgen_fill.rpt $C/fill_lay.spice $C/fill_sch.cdl} 1 "" ""] \
    [list "fill VDD/VSS swapped report, 'pin lists equivalent' (no devices)" {nodev $C/netgen_fill_swap.rpt $C/fill_lay_swap.spice $C/fill_sch.cdl} 0 "" ""] \
    [list "clean fill report, layout netlist lacking pin VDD (no devices)" {nodev $C/netgen_fill.rpt $C/fill_lay_swap.spice $C/fill_sch.cdl} 0 "" ""] \
]
puts "PLAN [llength \$cases]"
foreach c \$cases {
    lassign \$c what cmd want tags dmg
    if {\$dmg ne "" && [rd \$dmg] eq [rd $C/netgen_clean.rpt]} {
        puts "FAIL \\[limit pin_labels_swapped\\]\$tags netgen verdict: \$what: the damage changed nothing (\$dmg equals $C/netgen_clean.rpt)"
    } else { case \$what [eval \$cmd] \$want \$tags }
}
EOF
); rc=$?
fed "[limit pin_labels_swapped] [limit contact_removed] [limit inner_node_cut] [limit dlyprog_inner_cut] netgen verdict boundary cases (their inputs: $C)"
closing
