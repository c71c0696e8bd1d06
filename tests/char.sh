#!/usr/bin/env bash
# Characterization checks (issue 3): Liberty, Verilog, CDL, LEF versus layout.
# Rebuilds build/lib/ under make (char/char.mk), then prints one line per check,
# "PASS ..." or "FAIL ...", like tests/damage.sh. Damage tests work on copies in
# build/check/damage made by char/damage.tcl from the real files, never the sources.
set -u
cd "$(dirname "$0")/.."
J=${JOBS:-$(nproc)}
if grep -q '^include char/char.mk' Makefile; then MK=(make); else MK=(make -f Makefile -f char/char.mk); fi
C=build/check; rm -rf $C; mkdir -p $C/damage
libs=() ; for k in typ slow fast; do libs+=("$(tclsh char/common.tcl libbase $k).lib"); done
# the compared library files are goals, so that make names any it could not remake
views=(); for f in "${libs[@]}" dotaper_hv.v dotaper_hv.cdl dotaper_hv.lef; do views+=(build/lib/$f); done
"${MK[@]}" -k -j"$J" char datasheet-inputs "${views[@]}" > $C/make.log 2>&1 \
    || echo "FAIL make char: $(grep -m1 -i 'error\|char:' $C/make.log || tail -n1 $C/make.log)"
# (level shifters: their own Liberty, Verilog and checks, tests/levelshift.sh)
cells=$(ls cells | grep -Ev '^dotaper_ls(up|dn)_')
# run CMD, pass its PASS/FAIL lines through; a crash without them is a FAIL
run() { local what=$1; shift; out=$("$@" 2>&1); rc=$?
    if grep -q '^PASS\|^FAIL' <<<"$out"; then grep '^PASS\|^FAIL' <<<"$out"
        [ $rc -ne 0 ] && ! grep -q '^FAIL' <<<"$out" && echo "FAIL $what: exit $rc without a FAIL line"
    else echo "FAIL $what: $(grep -m1 -i 'error\|char:' <<<"$out" || tail -n1 <<<"$out")"; fi; }
# the check must fail and name the cell
# (-t TAG: the brief tag, e.g. "fault lef_pin_moved", right after PASS/FAIL)
expect_fail() { local tag=""; if [ "$1" = -t ]; then tag="[$2] "; shift 2; fi
    local what=$1 name=$2; shift 2; out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "^FAIL.*$name" <<<"$out"; then echo "PASS ${tag}damage $what caught: $(grep -m1 "^FAIL.*$name" <<<"$out")"
    else echo "FAIL ${tag}damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out")"; fi; }

# 1. committed library files equal the regenerated ones (byte for byte), naming the cell
for f in "${libs[@]}" dotaper_hv.v dotaper_hv.cdl dotaper_hv.lef; do
    if grep -Fq "Target 'build/lib/$f' not remade because of errors." $C/make.log; then
        echo "FAIL [feature library.views] [feature library.committed_views_regenerate] lib/$f: build/lib/$f not remade, a prerequisite failed (see $C/make.log)"; continue; fi
    run "lib/$f" tclsh char/libdiff.tcl lib/$f build/lib/$f | sed -E 's/^(PASS|FAIL) /\1 [feature library.views] [feature library.committed_views_regenerate] /'
done
# 1b. the slow and fast data came from char/cache only under the key of the current netlists and
#     bench (char/cache.tcl): a stale or missing entry fails naming the cell
for k in slow fast; do run "char cache $k" tclsh char/cache.tcl check $k $cells; done
# 2. OpenSTA reads every Liberty without a message
for f in "${libs[@]}"; do
    out=$(printf 'read_liberty lib/%s\n' "$f" | sta -no_init -no_splash -exit /dev/stdin 2>&1)
    if [ -z "$out" ] && [ -s lib/$f ]; then echo "PASS sta reads lib/$f silently"; else echo "FAIL sta reads lib/$f: $(head -n1 <<<"$out")"; fi
done
# 3. 7x7 grids, identical across corners
run grid tclsh char/gridcheck.tcl "${libs[@]/#/lib/}"
# 4. Verilog: specify arcs equal the Liberty arcs; Icarus compiles both variants and
#    the gate-level testbench matches every truth table
run arcs tclsh char/arccheck.tcl lib/${libs[0]} lib/dotaper_hv.v
tclsh verilog/tb.tcl $C/tb.v $cells
for v in plain USE_POWER_PINS; do
    def=(); [ $v = USE_POWER_PINS ] && def=(-DUSE_POWER_PINS)
    if out=$(iverilog -g2005 -gspecify "${def[@]}" -o $C/tb_$v.vvp $C/tb.v lib/dotaper_hv.v 2>&1); then
        vvp -n $C/tb_$v.vvp 2>&1 | sed -n "s/^\(PASS\|FAIL\) \(.*\)/\1 verilog ($v) \2/p"
    else echo "FAIL verilog ($v): iverilog: $(head -n1 <<<"$out")"; fi
done
# 5. every cell re-simulated from the extracted netlist at every corner, off the table
#    grid, against the Liberty read by OpenSTA: delay (5 %), transition, input capacitance,
#    internal energy, leakage of one state (10 %); J ngspice runs side by side
ks=(typ slow fast); for i in 0 1 2; do k=${ks[$i]}
    run "resim $k" tclsh char/resim.tcl $k lib/${libs[$i]} $C/resim_$k -j "$J"
done
# 5b. sequential cells: Liberty constraints re-simulated at value +- max(25 ps, 10 %) (char/seqresim.tcl)
#     (the three corners side by side, each into its own file, printed in corner order)
for i in 0 1 2; do k=${ks[$i]}; run "seqresim $k" tclsh char/seqresim.tcl $k lib/${libs[$i]} $C/seqresim_$k > $C/seqresim_$k.out & done
wait
for k in "${ks[@]}"; do cat $C/seqresim_$k.out; done
# 6. STA of netlists of our cells (tests/cases/sta_*) against ngspice of the same netlist
for c in tests/cases/sta_*/; do for i in 0 1; do k=$([ $i = 0 ] && echo typ || echo slow)
    run "sta $c $k" tclsh char/stacheck.tcl ${c%/} $k lib/${libs[$i]} $C/sta_$(basename $c)_$k
done; done
# 7. LEF pins equal the labelled pin shapes of the layout; Metal1 that is not a pin is OBS;
#    rails full width (KLayout). SITE, MACRO site/size/symmetry, pin DIRECTION/USE against
#    the template, the schematic and the Liberty (OpenROAD's LEF reader, OpenSTA)
run lef-vs-layout $PYTHON_EXE char/lefcheck.py lib/dotaper_hv.lef build/cells
CELLS="$cells" LEF=lib/dotaper_hv.lef LIB=lib/${libs[0]} run lef-src openroad -no_init -no_splash -exit char/lefsrc.tcl

# 8. committed datasheets equal the regenerated ones
if tclsh char/datasheet.tcl $C/datasheets "${NOTES:-spec/notes}" $cells > $C/datasheets.log 2>&1; then
    for c in $cells; do
        if cmp -s docs/datasheets/$c.md $C/datasheets/$c.md; then echo "PASS [feature library.views] docs/datasheets/$c.md equals regenerated"
        else echo "FAIL [feature library.views] docs/datasheets/$c.md differs from regenerated $C/datasheets/$c.md (make datasheets if intended)"; fi
    done
else echo "FAIL datasheets: $(tail -n1 $C/datasheets.log)"; fi

# damage: one delay halved in a copy of the typ Liberty; a pin moved in a copy of the LEF
cell=dotaper_inv_hv_1
tclsh char/damage.tcl lib lib/${libs[0]} $C/damage/halved.lib $cell cell_rise 2 4 > $C/damage/lib.log 2>&1
expect_fail -t "fault liberty_delay_halved" "cell_rise[2,4] of $cell halved (resim)" $cell tclsh char/resim.tcl typ $C/damage/halved.lib $C/damage/resim $cell
tclsh char/damage.tcl lef lib/dotaper_hv.lef $C/damage/moved.lef $cell A 0.48 > $C/damage/lef.log 2>&1
expect_fail -t "fault lef_pin_moved" "pin A of $cell moved 0.48 um (lef-vs-layout)" $cell $PYTHON_EXE char/lefcheck.py $C/damage/moved.lef build/cells $cell
# damage: the cache check must fail naming the cell when a cell's key in a copy of the slow cache
# is not the key of its current netlist and bench, and when a cell is missing from it
dc=dotaper_nand2_hv_1; mkdir -p $C/damage/cache_key $C/damage/cache_miss
cat > $C/damage/cache.tcl <<'TCL'
lassign $argv in outkey outmiss cell
set fd [open $in rb]; set c [encoding convertfrom utf-8 [zlib gunzip [read $fd]]]; close $fd
set k [dict create {*}$c]
dict set k $cell key [string repeat 0 64]
set fd [open $outkey wb]; puts -nonewline $fd [zlib gzip [encoding convertto utf-8 $k]]; close $fd
set m [dict remove [dict create {*}$c] $cell]
set fd [open $outmiss wb]; puts -nonewline $fd [zlib gzip [encoding convertto utf-8 $m]]; close $fd
TCL
tclsh $C/damage/cache.tcl char/cache/slow.dat.gz $C/damage/cache_key/slow.dat.gz $C/damage/cache_miss/slow.dat.gz $dc > $C/damage/cache.log 2>&1
expect_fail "slow cache key of $dc changed (char cache)" $dc env DOTAPER_CHAR_CACHE=$C/damage/cache_key tclsh char/cache.tcl check slow $cells
expect_fail "$dc missing from the slow cache (char cache)" $dc env DOTAPER_CHAR_CACHE=$C/damage/cache_miss tclsh char/cache.tcl check slow $cells
