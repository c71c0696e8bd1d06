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

# chain picker: fits regenerate to the committed values, every case within its band
make -k -j"$J" build/picker/fit_typ.tcl build/picker/fit_slow.tcl >> build/make.log 2>&1
for k in typ slow; do
    if cmp -s picker/fit_$k.tcl build/picker/fit_$k.tcl; then ok "picker/fit_$k.tcl equals regenerated"
    else bad "picker/fit_$k.tcl differs from build/picker/fit_$k.tcl (make picker-update if intended)"; fi
done
make -k -j"$J" verify >> build/make.log 2>&1
for c in tests/cases/picker/*; do for k in typ slow; do
    line=$(tail -n 1 "build/verify/$(basename $c)_$k.log" 2>/dev/null)
    case "$line" in PASS*) ok "picker verify: ${line#PASS }";; *) bad "picker verify $(basename $c) $k: ${line#FAIL }";; esac
done; done
while read -r line; do
    case "$line" in PASS*) ok "${line#PASS }";; FAIL*) bad "${line#FAIL }";; esac
done < <(bash tests/picker_cli.sh 2>&1)

# supply-noise study: equal delay checked on the tables, planted wide stage must raise peak IDD
make -k -j"$J" build/study/table_typ.txt build/study/table_slow.txt >> build/make.log 2>&1
for k in typ slow; do
    if [ -e build/study/table_$k.txt ]; then r=$(tclsh study/study.tcl eqcheck $k 2>&1 | tail -n 1)
    else r="FAIL study $k: table not built (see build/study/table_$k.txt.log, build/study/layouts.ok.log)"; fi
    case "$r" in PASS*) ok "${r#PASS }";; *) bad "${r#FAIL }";; esac
done
r=$(tclsh study/study.tcl plant 2>&1 | tail -n 1)
case "$r" in PASS*) ok "${r#PASS }";; *) bad "${r#FAIL }";; esac

# Liberty, Verilog, CDL, datasheets and their checks (tests/char.sh); the routed block (tests/block.sh)
for t in tests/char.sh tests/block.sh tests/benchtable.sh tests/synth.sh; do
    while read -r line; do
        case "$line" in PASS*) ok "${line#PASS }";; FAIL*) bad "${line#FAIL }";; esac
    done < <(bash $t 2>&1)
done

# damaged copies must be caught by the check meant for them
while read -r line; do
    case "$line" in PASS*) ok "${line#PASS }";; FAIL*) bad "${line#FAIL }";; esac
done < <(bash tests/damage.sh 2>&1; bash tests/damage_logic.sh 2>&1)

echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
