#!/usr/bin/env bash
# Every gate's boundary cases (issue 22): each check with a limit is called, through the
# procedure or function the check itself runs, with values just past its limit on each side
# (must fail) and just inside (must pass); no simulation, no deck run (a few seconds).
#   tests/gates.tcl  the Tcl checks (resim, seqresim, picker verify, clkbal, family, codemap,
#                    study, lscheck, simcheck, seqcheck, stacheck, lefsrc, npn)
#   tests/gates.py   the Python checks (drc, drcbatch, kitxor, thickox, lefcheck), $PYTHON_EXE
#   here             tests/stamps.sh's rule (a stamp passes only if it exists and make did not
#                    report it "not remade because of errors")
# One line per case: "PASS [limit <fault>] <gate>: <case> -> <verdict> as expected" (the tag
# when spec/brief.tsv has a fault for that check), FAIL when a case gets the wrong verdict;
# last line "PASS [fault gate_just_past_limit] [limit gate_just_past_limit] every gate's boundary cases: N gates, M cases".
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
PY=${PYTHON_EXE:-python3}
# the 4 cases of the stamps rule (st below), the 4 of CI's 2-core time (cw below) and the last
# line; each part's cases are planned when it has reported their number
plan 9
gates=0; cases=0; wrong=0
# broken: the parts that did not report or exited non-zero with no wrong case (named in the last line)
broken=""
# run one part; its last line is "<name>: N gates, M cases, K wrong": M cases planned, then its
# PASS/FAIL lines. A part that did not report its count has no plan and its lines are shown
# as context only; it and a part exiting non-zero with no wrong case fail the last line.
part() {
    local out rc sum
    out=$("$@" 2>&1); rc=$?
    sum=$(printf '%s\n' "$out" | tail -n 1)
    if [[ $sum =~ ^[a-z.]+:\ ([0-9]+)\ gates,\ ([0-9]+)\ cases,\ ([0-9]+)\ wrong$ ]]; then
        plan "${BASH_REMATCH[2]}"
        printf '%s\n' "$out" | grep -E '^(PASS|FAIL) '
        gates=$((gates + BASH_REMATCH[1])); cases=$((cases + BASH_REMATCH[2])); wrong=$((wrong + BASH_REMATCH[3]))
        [ "$rc" = 0 ] || [ "${BASH_REMATCH[3]}" != 0 ] || { broken="$broken; $* exit $rc"; wrong=$((wrong + 1)); }
    else
        printf '%s\n' "$out" | grep -E '^(PASS|FAIL) ' | sed "s|^|  (unfinished $*) |"
        broken="$broken; $* did not finish (exit $rc): $(printf '%s\n' "$out" | tail -n 3 | tr '\n' ' ')"; wrong=$((wrong + 1))
    fi
}
part tclsh tests/gates.tcl
part "$PY" tests/gates.py
part tclsh tests/indep_gates.tcl

# tests/stamps.sh: the stamp exists and make did not name it "not remade"
T=$(mktemp -d); trap 'rm -rf "$T"' EXIT
st() {  # what, stamp present (1/0), log line, expected verdict (PASS/FAIL)
    local s=$T/cell/sim_typ.ok
    mkdir -p "$T/cell"; rm -f "$s"; [ "$2" = 1 ] && touch "$s"
    printf '%s\n' "make: *** [Makefile:82: $T/other.ok] Error 1" "$3" > "$T/make.log"
    local got; got=$(bash tests/stamps.sh "$T/make.log" "$s" | grep -E '^(PASS|FAIL) ' | cut -d' ' -f1)
    cases=$((cases + 1))
    if [ "$got" = "$4" ]; then echo "PASS [limit stale_stamp] stamps rule: $1 -> ${got,,} as expected"
    else echo "FAIL [limit stale_stamp] stamps rule: $1 -> ${got:-nothing}, expected $4"; wrong=$((wrong + 1)); fi
}
st "stamp present, make names no failure of it" 1 "" PASS
st "stamp present, make says it was not remade because of errors" 1 "make: Target '$T/cell/sim_typ.ok' not remade because of errors." FAIL
st "stamp missing (its check failed)" 0 "" FAIL
st "stamp present, make names another stamp (sim_typ.ok.x) not remade" 1 "make: Target '$T/cell/sim_typ.ok.x' not remade because of errors." PASS
gates=$((gates + 1))

# tests/judge.sh ci_wall_ok: CI's wall time on 2 cores at most 60 min (issue 40), 1e-3 of the limit away
source tests/judge.sh
cw() {  # minutes, expected verdict (PASS/FAIL)
    local got; if ci_wall_ok "$1"; then got=PASS; else got=FAIL; fi
    cases=$((cases + 1))
    if [ "$got" = "$2" ]; then echo "PASS ci wall time on 2 cores: $1 min (limit $CI_WALL_MAX) -> ${got,,} as expected"
    else echo "FAIL ci wall time on 2 cores: $1 min (limit $CI_WALL_MAX) -> ${got,,}, expected ${2,,}"; wrong=$((wrong + 1)); fi
}
cw "$(awk -v l=$CI_WALL_MAX 'BEGIN{printf "%.4f", l*1.001}')" FAIL
cw "$(awk -v l=$CI_WALL_MAX 'BEGIN{printf "%.4f", l*0.999}')" PASS
cw 78.0 FAIL
cw 0.5 PASS
gates=$((gates + 1))

if [ "$wrong" = 0 ] && [ "$cases" -gt 0 ]; then echo "PASS [fault gate_just_past_limit] [limit gate_just_past_limit] every gate's boundary cases: $gates gates, $cases cases"
else echo "FAIL [fault gate_just_past_limit] [limit gate_just_past_limit] every gate's boundary cases: $wrong of $cases cases wrong ($gates gates)$broken"; fi
closing
