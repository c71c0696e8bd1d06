#!/usr/bin/env bash
# dotaper pick: bad input gives one line on stderr and exit 2; --json is one object.
cd "$(dirname "$0")/.."
source tests/verdicts.sh
t() {  # expect-rc description args...
    local want=$1 what=$2; shift 2
    err=$(./dotaper "$@" 2>&1 >/dev/null); rc=$?
    lines=$(printf '%s' "$err" | grep -c .)
    local tag=""; [ "$want" = 2 ] && tag="[feature picker.bad_input] "   # malformed input: the brief row
    if [ "$rc" = "$want" ] && { [ "$want" = 0 ] || [ "$lines" = 1 ]; }; then echo "PASS ${tag}picker cli: $what"
    else echo "FAIL ${tag}picker cli: $what (rc=$rc, stderr: $err)"; fi
}
# the command-line cases: "expected exit status|description|arguments" (arguments split at spaces)
cases=(
    "2|negative Cin|pick --cin -1f --cl 5p"
    "2|zero CL|pick --cin 10f --cl 0"
    "2|CL below Cin|pick --cin 16f --cl 5f"
    "2|delay limit too small|pick --cin 16f --cl 5p --tmax 10p"
    "2|area cap below one inverter|pick --cin 16f --cl 5p --amax 1u"
    "2|unknown unit|pick --cin 16x --cl 5p"
    "2|unknown corner|pick --cin 16f --cl 5p --corner ff"
    "2|unknown option|pick --cin 16f --cl 5p --fast"
    "2|Cin without a unit|pick --cin 10 --cl 1000f"
    "2|CL without a unit|pick --cin 10f --cl 1000"
    "2|trailing junk on Cin|pick --cin 10fx --cl 1p"
    "2|trailing junk on CL|pick --cin 10f --cl 1pq"
    "2|Cin NaN|pick --cin NaNf --cl 1p"
    "2|CL inf|pick --cin 10f --cl inf"
    "2|CL overflowing to inf|pick --cin 10f --cl 1e999p"
    "2|CL/Cin above the maximum|pick --cin 10f --cl 50n"
    "2|time unit on a capacitance|pick --cin 10fs --cl 1p"
    "2|T_max without a unit|pick --cin 16f --cl 5p --tmax 1.5"
    "2|T_max with a capacitance unit|pick --cin 16f --cl 5p --tmax 1.5nF"
    "2|A_max without a unit|pick --cin 16f --cl 5p --amax 300"
    "2|A_max trailing junk|pick --cin 16f --cl 5p --amax 300ux"
    "2|Cin below the smallest drawable stage|pick --cin 1f --cl 1p"
    "2|T_max no realisable chain meets|pick --cin 16f --cl 5p --tmax 550p"
    "2|A_max no realisable chain meets|pick --cin 24f --cl 2.4p --amax 5u"
    "2|both limits|pick --cin 16f --cl 5p --tmax 1n --amax 300u"
    "2|option without value|pick --cin 16f --cl"
    "0|valid pick|pick --cin 16f --cl 5p --tmax 1.5n"
    "0|valid pick with explicit units|pick --cin 16fF --cl 5pF --tmax 1500ps"
    "0|valid pick, area cap in um2|pick --cin 16f --cl 5p --amax 300um2"
    "2|verify without a case file|verify tests/cases"
)
# one verdict per case; --json; limits; exhaustive; min-area; --bicmos; the paper's procedure
plan $((${#cases[@]} + 6))
for c in "${cases[@]}"; do IFS='|' read -r want what args <<<"$c"; t "$want" "$what" $args; done
out=$(./dotaper pick --cin 16f --cl 5p --amax 300u --json)
if $PYTHON_EXE -c 'import json,sys; d=json.loads(sys.argv[1]); assert all(k in d for k in "cin cl n taper stages delay area alpha g corner mode".split()); assert d["n"]==len(d["stages"])' "$out"; then
    echo "PASS picker cli: --json object with the required keys"
else echo "FAIL picker cli: --json output: $out"; fi
# one WHAT LAST CMD...: one verdict line for a Tcl test that prints its own PASS line: PASS when
# CMD exits 0 and its output (LAST=1: the output's last line) is one line starting with PASS
one() { local what=$1 last=$2 r rc; shift 2
    r=$("$@" 2>&1); rc=$?; [ "$last" = 1 ] && r=$(tail -n 1 <<<"$r")
    if [ $rc = 0 ] && [[ $r == PASS* ]] && [ "$(grep -c . <<<"$r")" = 1 ]; then echo "$r"
    else echo "FAIL $what (exit $rc): $(tail -n 1 <<<"$r" | sed 's/^FAIL //')"; fi; }
# the realised chain keeps the limits on the stage model (issue cases and a grid)
one "picker limits" 0 tclsh tests/picker_limits.tcl
# the realised chain equals an exhaustive search on small cases
one "picker exhaustive" 1 tclsh tests/picker_exhaustive.tcl
# the delay-mode answer has the least eq. (1) area of all chains meeting the limit
one "picker min-area" 0 tclsh tests/picker_minarea.tcl
# --bicmos follows the npn13G2 report's verdict (docs/npn13g2.md, issue 17)
out=$(./dotaper pick --cin 16f --cl 5p --bicmos 2>&1); rc=$?
if grep -q "Overall: EXCLUDED" docs/npn13g2.md && [ $rc = 0 ] && grep -q "^bicmos .*excluded.*docs/npn13g2.md" <<<"$out"; then
    echo "PASS picker cli: --bicmos says the npn13G2 stage is excluded, citing docs/npn13g2.md"
elif grep -q "Overall: IN" docs/npn13g2.md && [ $rc = 2 ]; then echo "PASS picker cli: --bicmos refuses (report IN, no cell yet)"
else echo "FAIL picker cli: --bicmos (rc=$rc): $(head -n 1 <<<"$out")"; fi
# the paper's procedure as reported, re-derived from the reported tau and g (tests/picker_paper.tcl):
# its lines (how many is the Tcl file's business) shown indented, folded into this one verdict
out=$(tclsh tests/picker_paper.tcl 2>&1); rc=$?
sed 's/^/    /' <<<"$out"
np=$(grep -c '^PASS' <<<"$out"); nf=$(grep -c '^FAIL' <<<"$out")
if [ $rc = 0 ] && [ "$nf" = 0 ] && [ "$np" -gt 0 ]; then
    echo "PASS [feature picker.paper_procedure] picker paper: the $np re-derivations of tests/picker_paper.tcl agree with the reported procedure"
else
    why=$(awk '/^FAIL /{sub(/^FAIL (\[[^]]*\] )*/, ""); printf "%s%s", (n++ ? "; " : ""), $0}' <<<"$out")
    echo "FAIL [feature picker.paper_procedure] picker paper: tests/picker_paper.tcl (exit $rc), $nf of $((np + nf)) re-derivations fail: ${why:-$(tail -n 1 <<<"$out")}"
fi
closing
