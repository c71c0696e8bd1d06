#!/usr/bin/env bash
# dotaper pick: bad input gives one line on stderr and exit 2; --json is one object.
cd "$(dirname "$0")/.."
t() {  # expect-rc description args...
    local want=$1 what=$2; shift 2
    err=$(./dotaper "$@" 2>&1 >/dev/null); rc=$?
    lines=$(printf '%s' "$err" | grep -c .)
    if [ "$rc" = "$want" ] && { [ "$want" = 0 ] || [ "$lines" = 1 ]; }; then echo "PASS picker cli: $what"
    else echo "FAIL picker cli: $what (rc=$rc, stderr: $err)"; fi
}
t 2 "negative Cin"            pick --cin -1f --cl 5p
t 2 "zero CL"                 pick --cin 10f --cl 0
t 2 "CL below Cin"            pick --cin 16f --cl 5f
t 2 "delay limit too small"   pick --cin 16f --cl 5p --tmax 10p
t 2 "area cap below one inverter" pick --cin 16f --cl 5p --amax 1u
t 2 "unknown unit"            pick --cin 16x --cl 5p
t 2 "unknown corner"          pick --cin 16f --cl 5p --corner ff
t 2 "unknown option"          pick --cin 16f --cl 5p --fast
t 0 "valid pick"              pick --cin 16f --cl 5p --tmax 1.5n
t 2 "verify without a case file" verify tests/cases
out=$(./dotaper pick --cin 16f --cl 5p --amax 300u --json)
if $PYTHON_EXE -c 'import json,sys; d=json.loads(sys.argv[1]); assert all(k in d for k in "cin cl n taper stages delay area alpha g corner mode".split()); assert d["n"]==len(d["stages"])' "$out"; then
    echo "PASS picker cli: --json object with the required keys"
else echo "FAIL picker cli: --json output: $out"; fi
# the delay-mode answer has the least eq. (1) area of all chains meeting the limit
r=$(tclsh tests/picker_minarea.tcl 2>&1); case "$r" in PASS*) echo "$r";; *) echo "FAIL $r";; esac
