#!/usr/bin/env bash
# Level shifters (issue 15): views regenerate to the committed ones, the Liberty check, OpenSTA
# reads each Liberty silently, Icarus compiles the Verilog, docs/levelshift.md regenerates.
# (The per-cell check build/cells/<cell>/ls.ok is a stamp of tests/run.sh.) PASS/FAIL lines.
set -u
cd "$(dirname "$0")/.."
J=${JOBS:-$(nproc)}
libs=(); for k in typ slow fast; do libs+=("$(tclsh char/lslib.tcl libname $k).lib"); done
views=(); for f in "${libs[@]}" dotaper_ls_hv.v; do views+=(build/lib/$f); done
mkdir -p build/check_ls
make -k -j"$J" "${views[@]}" docs/levelshift.md > build/check_ls/make.log 2>&1
for f in "${libs[@]}" dotaper_ls_hv.v; do
    if grep -Fq "Target 'build/lib/$f' not remade" build/check_ls/make.log || [ ! -e build/lib/$f ]; then echo "FAIL lib/$f: not remade (see build/check_ls/make.log)"
    elif cmp -s lib/$f build/lib/$f; then echo "PASS lib/$f equals regenerated"
    else echo "FAIL lib/$f differs from build/lib/$f (make ls-update if intended)"; fi
done
for f in "${libs[@]}"; do
    tclsh char/lslib.tcl check lib/$f
    out=$(printf 'read_liberty lib/%s\n' "$f" | sta -no_init -no_splash -exit /dev/stdin 2>&1)
    if [ -z "$out" ] && [ -s lib/$f ]; then echo "PASS sta reads lib/$f silently"; else echo "FAIL sta reads lib/$f: $(head -n1 <<<"$out")"; fi
done
for d in "" -DUSE_POWER_PINS; do
    if out=$(iverilog -g2005 -gspecify $d -o build/check_ls/v.vvp lib/dotaper_ls_hv.v 2>&1); then echo "PASS iverilog lib/dotaper_ls_hv.v ${d:-plain}"
    else echo "FAIL iverilog lib/dotaper_ls_hv.v ${d:-plain}: $(head -n1 <<<"$out")"; fi
done
if git diff --quiet -- docs/levelshift.md docs/datasheets/dotaper_lsup_hv_1.md docs/datasheets/dotaper_lsup_hv_4.md docs/datasheets/dotaper_lsdn_hv_1.md docs/datasheets/dotaper_lsdn_hv_4.md 2>/dev/null && ! grep -Fq "Target 'docs/levelshift.md' not remade" build/check_ls/make.log; then echo "PASS docs/levelshift.md and the level-shifter datasheets equal regenerated"
else echo "FAIL docs/levelshift.md or a docs/datasheets/dotaper_ls*.md differs from regenerated or was not remade (see build/check_ls/make.log)"; fi
