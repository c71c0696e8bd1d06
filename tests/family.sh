#!/usr/bin/env bash
# Buffer taper and delay-family checks (char/family.mk, issue 13): one PASS/FAIL line per
# corner (its stamp build/family/<corner>.ok and the checks of char/family.tcl in the stamp's
# log, folded into that line: their number depends on the measured cells, so each corner is one
# planned check; the log's lines are shown indented), and docs/family.md equal to its regeneration.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
J=${JOBS:-$(nproc)}
corners=(typ slow)
plan $((${#corners[@]} + 1))
mkdir -p build/family
make -k -j"$J" family > build/family/make.log 2>&1
for k in "${corners[@]}"; do
    s=build/family/$k.ok
    np=0; nf=0; [ -e "$s.log" ] && { np=$(grep -c '^PASS' "$s.log"); nf=$(grep -c '^FAIL' "$s.log"); sed 's/^/    /' "$s.log"; }
    if [ -e "$s" ] && [ "$nf" = 0 ] && [ "$np" -gt 0 ]; then echo "PASS family ($k): the $np checks of char/family.tcl pass ($s.log)"
    elif [ "$nf" -gt 0 ]; then echo "FAIL family ($k): $nf of $((np + nf)) checks of char/family.tcl fail: $(awk '/^FAIL /{sub(/^FAIL /, ""); printf "%s%s", (n++ ? "; " : ""), $0}' "$s.log")"
    elif [ -e "$s" ]; then echo "FAIL family ($k): $s present but its log $s.log holds no check"
    else echo "FAIL $s: not built, see build/family/make.log"; fi
done
if [ -e build/family/typ.dat ] && [ -e build/family/slow.dat ] && [ -e build/family/ref_typ.dat ] && [ -e build/family/ref_slow.dat ] \
   && tclsh char/family.tcl report build/family/family.md build/family/typ.dat build/family/slow.dat build/family/ref_typ.dat build/family/ref_slow.dat; then
    if cmp -s docs/family.md build/family/family.md; then echo "PASS docs/family.md equals regenerated"
    else echo "FAIL docs/family.md differs from build/family/family.md (make docs/family.md if intended)"; fi
else echo "FAIL docs/family.md: not regenerated (see build/family/make.log)"; fi
closing
