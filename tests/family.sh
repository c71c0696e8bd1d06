#!/usr/bin/env bash
# Buffer taper and delay-family checks (char/family.mk, issue 13): one PASS/FAIL line per
# check (the stamps' logs), and docs/family.md equal to its regeneration.
set -u
cd "$(dirname "$0")/.."
J=${JOBS:-$(nproc)}
mkdir -p build/family
make -k -j"$J" family > build/family/make.log 2>&1
for k in typ slow; do
    s=build/family/$k.ok
    if [ -e "$s" ]; then grep -h '^PASS' "$s.log"
    elif [ -e "$s.log" ] && grep -q '^FAIL' "$s.log"; then grep -h '^FAIL' "$s.log"
    else echo "FAIL $s: not built, see build/family/make.log"; fi
done
if [ -e build/family/typ.dat ] && [ -e build/family/slow.dat ] && [ -e build/family/ref_typ.dat ] && [ -e build/family/ref_slow.dat ] \
   && tclsh char/family.tcl report build/family/family.md build/family/typ.dat build/family/slow.dat build/family/ref_typ.dat build/family/ref_slow.dat; then
    if cmp -s docs/family.md build/family/family.md; then echo "PASS docs/family.md equals regenerated"
    else echo "FAIL docs/family.md differs from build/family/family.md (make docs/family.md if intended)"; fi
else echo "FAIL docs/family.md: not regenerated (see build/family/make.log)"; fi
