#!/usr/bin/env bash
# The independent Liberty bench (issue 23; indep/README.md): every cell at every corner (typ,
# slow, fast; the level shifters against their own Liberty) checked against its own ngspice
# measurements (build/indep/<corner>/<cell>.meas, made by `make indep` or here when missing).
# Prints:
#   FAIL <entry type> <cell> <corner> <where>: lib X bench Y err E (tol T)   each entry out of tolerance
#   NOTE <entry type> ...   the same for the entry types the next issue fixes (input capacitance,
#        max_capacitance/max_transition consistency, min_pulse_width at slow clock edges, leakage
#        states) and for the open classes of issue 23 (ind::open in indep/check.tcl, each with its
#        reason): they do not fail here, their count is the figure liberty.indep_out_of_tolerance_count
#   PASS indep <entry type> <corner>: N compared, worst ...        one line per entry type and corner
#   the boundary cases of every comparison (tests/indep_gates.tcl), the docs page check
#   (build/docs/indep.md against docs/indep.md) and the CPU time of all ngspice runs.
# Every comparison line goes to build/indep/check.txt.
#   INDEP_JOBS=N   simulations run N at a time when measurements are missing (default 1)
#   INDEP_LIBDIR   the folder of the Liberty files to judge (default build/lib, else lib/)
set -u
cd "$(dirname "$0")/.."
OUT=build/indep
mkdir -p $OUT build/docs
corners="typ slow fast"
cells=$(ls cells)
fail=0
libdir=${INDEP_LIBDIR:-}
pick() { # corner ls(0/1) -> Liberty file
    local k=$1 ls=$2 pat d f
    if [ "$ls" = 1 ]; then pat="dotaper_ls_hv_${k}_*.lib"; else pat="dotaper_hv_${k}_*.lib"; fi
    for d in $libdir build/lib lib; do
        [ -n "$d" ] || continue
        f=$(ls $d/$pat $d/$pat.gz 2>/dev/null | head -n 1)
        [ -n "$f" ] && { echo "$f"; return; }
    done
}
# 1. measurements (only those missing)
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
        tclsh indep/indep.tcl sim $c $k build/indep/$k > build/indep/$k/$c.log 2>&1 && mv build/indep/$k/$c.$k.meas build/indep/$k/$c.meas || echo "FAIL indep $c $k: simulation failed (build/indep/$k/$c.log)"'
fi
# 2. the checks
: > $OUT/check.txt
for k in $corners; do
    for c in $cells; do
        ls=0; case $c in dotaper_lsup_*|dotaper_lsdn_*) ls=1;; esac
        lib=$(pick $k $ls)
        if [ -z "$lib" ]; then echo "FAIL indep $c $k: no Liberty"; fail=$((fail+1)); continue; fi
        if [ ! -f $OUT/$k/$c.meas ]; then echo "FAIL indep $c $k: no measurements ($OUT/$k/$c.meas)"; fail=$((fail+1)); continue; fi
        tclsh indep/indep.tcl check "$lib" $c $k $OUT/$k/$c.meas >> $OUT/check.txt
    done
done
# 3. verdicts: FAIL / NOTE lines, one PASS summary per entry type and corner
noted=$(tclsh <(echo 'set ::indep_lib_only 1; source indep/indep.tcl; puts $ind::noted'))
open=$(tclsh <(echo 'set ::indep_lib_only 1; source indep/indep.tcl; puts $ind::open'))
summary=$(tclsh indep/report.tcl summary $OUT/check.txt "$noted" "$open")
printf '%s\n' "$summary"
nf=$(printf '%s\n' "$summary" | grep -c '^FAIL ')
nn=$(printf '%s\n' "$summary" | grep -c '^NOTE ')
fail=$((fail + nf))
tclsh flow/figure.tcl liberty.indep_out_of_tolerance_count "$nn" "tests/indep.sh, every cell and corner" \
    || { echo "FAIL indep: figure liberty.indep_out_of_tolerance_count not written"; fail=$((fail+1)); }
# 4. boundary cases of every comparison
out=$(tclsh tests/indep_gates.tcl 2>&1); rc=$?
printf '%s\n' "$out" | grep -E '^(PASS|FAIL) '
[ $rc = 0 ] || { echo "FAIL indep: boundary cases (tests/indep_gates.tcl exit $rc)"; fail=$((fail+1)); }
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
[ $fail = 0 ]
