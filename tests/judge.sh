# Judge one test script's output (issue 38), sourced by tests/run.sh and tests/runner.sh:
#   judge NAME OUTFILE RC   prints every PASS/FAIL line of OUTFILE, then one FAIL line naming NAME
#                           for each of: exit status RC non-zero, no PLAN line, a verdict count
#                           other than the sum of the PLAN lines, an output whose last line is not
#                           "END <basename of NAME>" (tests/verdicts.sh). A missing OUTFILE or RC
#                           fails too.
judge() {
    local name=$1 out=$2 rc=${3:-} base n=0 planned=0 plans=0 last=""
    base=$(basename "$name")
    if [ ! -f "$out" ]; then echo "FAIL $name: no output file $out (the script did not run)"; return; fi
    while IFS= read -r line || [ -n "$line" ]; do
        case "$line" in
            PASS*|FAIL*) echo "$line"; n=$((n + 1));;
            PLAN\ *) if [[ $line =~ ^PLAN\ ([0-9]+)$ ]]; then planned=$((planned + BASH_REMATCH[1])); plans=$((plans + 1))
                     else echo "FAIL $name: malformed plan line '$line'"; fi;;
        esac
        [ -n "$line" ] && last=$line
    done < "$out"
    [[ $rc =~ ^[0-9]+$ ]] || { echo "FAIL $name: no exit status recorded ('$rc')"; rc=0; }
    [ "$rc" = 0 ] || echo "FAIL $name: exit status $rc"
    if [ $plans = 0 ]; then echo "FAIL $name: states no plan (no PLAN line), $n verdict lines"
    elif [ $n != $planned ]; then echo "FAIL $name: printed $n verdict lines of the $planned it states"; fi
    [ "$last" = "END $base" ] || echo "FAIL $name: output ends without its closing line 'END $base' (last line: '${last:0:120}')"
}
# run_script SCRIPT [ARGS]: bash SCRIPT, its output into $TLOG/<base>.out, its exit status into
# $TLOG/<base>.rc (tests/run.sh starts it in the background); judge_script SCRIPT judges them
run_script() {
    local b; b=${TLOG:?}/$(basename "$1"); rm -f "$b.out" "$b.rc"
    bash "$@" > "$b.out" 2>&1; echo $? > "$b.rc"
}
judge_script() { local b; b=${TLOG:?}/$(basename "$1"); judge "$1" "$b.out" "$(cat "$b.rc" 2>/dev/null)"; }
# CI's time on 2 cores (issue 40): tests/run.sh writes the figure ci.wall_2cores_min from a clean
# build/ on a 2-core machine and fails the run when it is over the limit (minutes)
CI_WALL_MAX=60
ci_wall_ok() { awk -v m="$1" -v l="$CI_WALL_MAX" 'BEGIN { exit !(m + 0 <= l + 0) }'; }
