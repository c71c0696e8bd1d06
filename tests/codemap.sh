#!/usr/bin/env bash
# Code map and glitch checks of the programmable delay cells (char/codemap.mk):
# one PASS/FAIL line per check (the stamps' logs), like tests/char.sh.
set -u
cd "$(dirname "$0")/.."
J=${JOBS:-$(nproc)}
mkdir -p build/codemap
make -k -j"$J" codemap > build/codemap/make.log 2>&1
for s in $(make -s -p -n codemap 2>/dev/null | sed -n 's/^codemap: //p' | head -n1); do
    if [ -e "$s" ]; then grep -h '^PASS' "$s.log"
    else l=$(grep -h '^FAIL' "$s.log" 2>/dev/null | head -n1); echo "${l:-FAIL $s: not built, see build/codemap/make.log}"; fi
done
