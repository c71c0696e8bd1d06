#!/usr/bin/env bash
# Dotaper test runner: rebuilds every cell view and check under make, then verifies
# that deliberately damaged copies are caught. Ends with "N passed, N failed".
set -u
cd "$(dirname "$0")/.."
mkdir -p build
J=${JOBS:-$(nproc)}
pass=0; fail=0
ok()  { pass=$((pass+1)); echo "PASS $*"; }
bad() { fail=$((fail+1)); echo "FAIL $*"; }

make -k -j"$J" checks build/lib/dotaper_hv.lef > build/make.log 2>&1
for s in $(make -s print-stamps); do
    name=${s#build/}
    if [ -e "$s" ]; then ok "$name"
    else bad "$name: $(tail -n 1 "$s.log" 2>/dev/null || echo 'not built, see build/make.log')"; fi
done

# committed views equal the regenerated ones
if cmp -s lib/dotaper_hv.lef build/lib/dotaper_hv.lef; then ok "lib/dotaper_hv.lef equals regenerated"
else bad "lib/dotaper_hv.lef differs from build/lib/dotaper_hv.lef (run make lib-update if intended)"; fi

# damaged copies must be caught by the check meant for them
while read -r line; do
    case "$line" in PASS*) ok "${line#PASS }";; FAIL*) bad "${line#FAIL }";; esac
done < <(bash tests/damage.sh 2>&1)

echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
