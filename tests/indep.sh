#!/usr/bin/env bash
# The independent Liberty bench (issue 23; indep/README.md): every cell at every corner (typ,
# slow, fast; the level shifters against their own Liberty) checked against its own ngspice
# measurements (build/indep/<corner>/<cell>.meas, made by `make indep` or here when missing).
# Prints (one verdict line per planned check, tests/verdicts.sh):
#   PASS/FAIL indep: every cell at every corner checked   one line: a cell/corner without its
#        Liberty or its measurements (a simulation that failed), or whose check crashed, is named
#        in the FAIL line
#   NOTE <entry type> ...   each entry out of tolerance of the entry types the next issue fixes
#        (input capacitance, max_capacitance/max_transition consistency, min_pulse_width at slow
#        clock edges, leakage states) and of the open classes of issue 23 (ind::open in
#        indep/check.tcl, each with its reason): they do not fail here, their count is the figure
#        liberty.indep_out_of_tolerance_count
#   PASS/FAIL indep <entry type> <corner>: ...   one line per entry type and corner (the groups of
#        indep/report.tcl summary): PASS when no entry is out of tolerance, or when each one is a
#        NOTE; FAIL naming every other entry out of tolerance (FAIL <entry type> <cell> <corner>
#        <where>: lib X bench Y err E (tol T) of indep/report.tcl, folded into the group's line)
#   the figure written, the boundary cases of every comparison (tests/indep_gates.tcl), the docs
#   page check (build/docs/indep.md against docs/indep.md) and the CPU time of all ngspice runs.
# Every comparison line goes to build/indep/check.txt.
#   INDEP_JOBS=N   simulations run N at a time when measurements are missing (default 1)
#   INDEP_LIBDIR   the folder of the Liberty files to judge (default build/lib, else lib/)
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
OUT=build/indep
mkdir -p $OUT build/docs
corners="typ slow fast"
cells=$(ls cells)
fail=0
libdir=${INDEP_LIBDIR:-}
# every cell checked at every corner, the figure, the docs page (the entry-type groups and the
# boundary cases are planned when their lists are known, below)
plan 3
pick() { # corner ls(0/1) -> Liberty file
    local k=$1 ls=$2 pat d f
    if [ "$ls" = 1 ]; then pat="dotaper_ls_hv_${k}_*.lib"; else pat="dotaper_hv_${k}_*.lib"; fi
    for d in $libdir build/lib lib; do
        [ -n "$d" ] || continue
        f=$(ls $d/$pat $d/$pat.gz 2>/dev/null | head -n 1)
        [ -n "$f" ] && { echo "$f"; return; }
    done
}
# 1. measurements (only those missing; a failed simulation leaves none: its cell and corner fail in 2.)
todo=()
for k in $corners; do
    for c in $cells; do
        [ -f $OUT/$k/$c.meas ] || todo+=("$c $k")
    done
done
if [ ${#todo[@]} -gt 0 ]; then
    echo "indep: simulating ${#todo[@]} missing cell/corner measurements"
    printf '%s\n' "${todo[@]}" | xargs -P "${INDEP_JOBS:-1}" -L 1 sh -c '
        c=$0; k=$1; ls=0; case $c in dotaper_lsup_*|dotaper_lsdn_*) ls=1;; esac
        mkdir -p build/indep/$k
        tclsh indep/indep.tcl sim $c $k build/indep/$k > build/indep/$k/$c.log 2>&1 && mv build/indep/$k/$c.$k.meas build/indep/$k/$c.meas || echo "indep: $c $k: simulation failed (build/indep/$k/$c.log)"'
fi
# 2. the checks
: > $OUT/check.txt
npairs=0; notchecked=()
for k in $corners; do
    for c in $cells; do
        npairs=$((npairs + 1))
        ls=0; case $c in dotaper_lsup_*|dotaper_lsdn_*) ls=1;; esac
        lib=$(pick $k $ls)
        if [ -z "$lib" ]; then notchecked+=("$c $k: no Liberty"); continue; fi
        if [ ! -f $OUT/$k/$c.meas ]; then notchecked+=("$c $k: no measurements ($OUT/$k/$c.meas)"); continue; fi
        # (exit 1: entries out of tolerance or an error, each a FAIL line in check.txt; above 1: a
        #  crash that wrote no line for the cell)
        tclsh indep/indep.tcl check "$lib" $c $k $OUT/$k/$c.meas >> $OUT/check.txt; r=$?
        [ $r -le 1 ] || notchecked+=("$c $k: indep/indep.tcl check exit $r")
    done
done
if [ ${#notchecked[@]} = 0 ]; then echo "PASS indep: every cell at every corner checked ($npairs cell/corner pairs, $OUT/check.txt)"
else fail=$((fail + 1)); echo "FAIL indep: ${#notchecked[@]} of $npairs cell/corner pairs not checked: $(printf '%s\n' "${notchecked[@]}" | awk '{printf "%s%s", (n++ ? "; " : ""), $0}')"; fi
# 3. verdicts: NOTE lines, one PASS/FAIL line per entry type and corner
noted=$(tclsh <(echo 'set ::indep_lib_only 1; source indep/indep.tcl; puts $ind::noted'))
open=$(tclsh <(echo 'set ::indep_lib_only 1; source indep/indep.tcl; puts $ind::open'))
# the groups of check.txt as indep/report.tcl forms them (rep::parse, rep::groups): entry type and
# corner of each comparison line, "error -" for a FAIL line of another form
std='^(PASS|FAIL) [^ ]+ [^ ]+ [^ ]+ .*: lib .* bench .* err [^ ]+ [(]tol [^ ]+[)]$'
ngroups=$(awk -v std="$std" '$0 ~ std {g[$2 " " $4] = 1; next} /^FAIL / {g["error -"] = 1} END {print length(g)}' $OUT/check.txt)
# (and one line for the list of known entries, indep/known.tsv: each listed entry still found)
plan $((ngroups + 1))
summary=$(tclsh indep/report.tcl summary $OUT/check.txt "$noted" "$open"); src=$?
[ $src = 0 ] || { echo "indep: indep/report.tcl summary exit $src"; fail=$((fail + 1)); }
kline=$(printf '%s\n' "$summary" | grep -E '^(PASS|FAIL) indep known entries: ')
summary=$(printf '%s\n' "$summary" | grep -vE '^(PASS|FAIL) indep known entries: ')
if [ "$(grep -c . <<<"$kline")" = 1 ]; then echo "$kline"; grep -q '^FAIL' <<<"$kline" && fail=$((fail + 1))
else echo "FAIL indep known entries: indep/report.tcl summary gave no verdict on indep/known.tsv (exit $src)"; fail=$((fail + 1)); fi
printf '%s\n' "$summary" | grep '^NOTE '
# each group's line: PASS as printed; SUMMARY (entries out of tolerance) becomes FAIL naming the
# group's FAIL entries, or PASS when every one of them is a NOTE
verdicts=$(printf '%s\n' "$summary" | awk -v std="$std" '
    /^FAIL / { k = ($0 ~ std) ? $2 " " $4 : "error -"; e = substr($0, 6); f[k] = (nk[k]++ ? f[k] "; " : "") e; next }
    /^PASS indep / { print; next }
    /^SUMMARY indep / { k = $3 " " $4; sub(/:$/, "", k); r = substr($0, 15)
        if (k in f) print "FAIL indep " r "; failing: " f[k]
        else print "PASS indep " r "; each one a NOTE (next issue, open in issue 23 or known, indep/known.tsv), none failing" }')
printf '%s\n' "$verdicts" | grep '^PASS \|^FAIL '
nf=$(printf '%s\n' "$summary" | grep -c '^FAIL ')
nn=$(printf '%s\n' "$summary" | grep -c '^NOTE ')
fail=$((fail + $(printf '%s\n' "$verdicts" | grep -c '^FAIL ')))
if tclsh flow/figure.tcl liberty.indep_out_of_tolerance_count "$nn" "tests/indep.sh, every cell and corner"; then
    echo "PASS indep: figure liberty.indep_out_of_tolerance_count = $nn written"
else echo "FAIL indep: figure liberty.indep_out_of_tolerance_count not written"; fail=$((fail+1)); fi
# 4. boundary cases of every comparison: planned from the count tests/indep_gates.tcl reports on
#    its last line ("indep.gates: N gates, M cases, K wrong"); one FAIL line when it did not finish
out=$(tclsh tests/indep_gates.tcl 2>&1); rc=$?
if [[ $(tail -n 1 <<<"$out") =~ ^indep\.gates:\ ([0-9]+)\ gates,\ ([0-9]+)\ cases,\ ([0-9]+)\ wrong$ ]] \
   && ncases=${BASH_REMATCH[2]} nwrong=${BASH_REMATCH[3]} && { [ $rc = 0 ] || [ "$nwrong" != 0 ]; }; then
    plan $ncases
    printf '%s\n' "$out" | grep -E '^(PASS|FAIL) '
    [ $rc = 0 ] || fail=$((fail+1))
else
    plan 1
    echo "FAIL indep: boundary cases (tests/indep_gates.tcl exit $rc) did not finish: $(tail -n 1 <<<"$out")"; fail=$((fail+1))
fi
# 5. the docs page (no run times in it) and the CPU time (build/indep/times.md)
tclsh indep/report.tcl docs $OUT/check.txt "$noted" "$open" > build/docs/indep.md
if [ -f docs/indep.md ]; then
    tclsh flow/mdcmp.tcl docs/indep.md build/docs/indep.md || fail=$((fail+1))
else
    echo "FAIL indep: docs/indep.md missing (copy build/docs/indep.md there)"; fail=$((fail+1))
fi
cpu=$(cat $OUT/{typ,slow,fast}/*.meas 2>/dev/null | awk '$1=="cpu"{s+=$3;n++} END{printf "%.1f %d", s, n}')
set -- $cpu
min=$(awk -v s="$1" 'BEGIN{printf "%.2f", s/60}')
{ echo "# Independent bench: CPU time"; echo; echo "ngspice user+sys of $2 runs (every cell at every corner): $1 s = $min CPU-minutes (target: at most 10)."; } > $OUT/times.md
echo "indep: ngspice CPU of the whole library: $min CPU-minutes over $2 runs (target at most 10; $OUT/times.md)"
echo "indep: $nf out of tolerance (FAIL), $nn noted for the next issue (NOTE)"
closing
[ $fail = 0 ]
