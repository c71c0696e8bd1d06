#!/usr/bin/env bash
# Characterization checks (issue 3): Liberty, Verilog, CDL, LEF versus layout.
# Rebuilds build/lib/ under make (char/char.mk), then prints one line per check,
# "PASS ..." or "FAIL ...", like tests/damage.sh. Damage tests work on copies in
# build/check/damage made by char/damage.tcl from the real files, never the sources.
# The number of lines is planned from the cell lists below (one line per cell of each per-cell
# check, tests/verdicts.sh); a sub-program that stops early prints fewer lines than planned.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
J=${JOBS:-$(nproc)}
if grep -q '^include char/char.mk' Makefile; then MK=(make); else MK=(make -f Makefile -f char/char.mk); fi
C=build/check; rm -rf $C; mkdir -p $C/damage
libs=() ; for k in typ slow fast; do libs+=("$(tclsh char/common.tcl libbase $k).lib"); done
# the compared library files are goals, so that make names any it could not remake
views=(); for f in "${libs[@]}" dotaper_hv.v dotaper_hv.cdl dotaper_hv.lef; do views+=(build/lib/$f); done
# (level shifters: their own Liberty, Verilog and checks, tests/levelshift.sh)
cells=$(ls cells | grep -Ev '^dotaper_ls(up|dn)_'); ncells=$(wc -w <<<"$cells")
# kinds (char/common.tcl, as the checks see them): logic cells (Verilog bench), sequential cells
# (char/seqresim.tcl), cells with timing tables (char/gridcheck.tcl: logic cells with an arc and
# sequential cells)
kinds=$(tclsh <(echo 'source char/common.tcl; foreach c [char::cells] { set k [char::kind $c]; puts "$c $k [expr {$k eq "seq" || ($k eq "logic" && [llength [char::arcs [char::tt $c]]])}]" }'))
logic=($(awk '$2 == "logic" {print $1}' <<<"$kinds")); seqc=($(awk '$2 == "seq" {print $1}' <<<"$kinds"))
tabc=($(awk '$3 == 1 {print $1}' <<<"$kinds"))
stacases=(tests/cases/sta_*/)
vvars=(plain USE_POWER_PINS); ks=(typ slow fast)
plan $(( 1 + ${#views[@]} + 3 + ${#libs[@]} + ${#tabc[@]} + ncells  + ${#vvars[@]} * ${#logic[@]} \
       + ${#ks[@]} * ncells + ${#ks[@]} * ${#seqc[@]} + 2 * ${#stacases[@]} \
       + 3 * $(ls cells | wc -l) + 1 + ncells + ncells + 5 ))
#       make, views, cache typ+slow+fast, sta reads, grid, arcs, Verilog bench per variant and logic cell,
#       resim, seqresim, sta cases typ+slow, LEF (lef-vs-layout, lef-obs, lef-rails per MACRO: every
#       cell of cells/), lef-site + lef-src per cell, datasheets, the five damages
if "${MK[@]}" -k -j"$J" char datasheet-inputs "${views[@]}" > $C/make.log 2>&1; then echo "PASS make char: char, datasheet-inputs and the library views remade"
else echo "FAIL make char: $(grep -m1 -i 'error\|char:' $C/make.log || tail -n1 $C/make.log)"; fi
# run CMD, pass its PASS/FAIL lines through (one per planned check); a crash without them is one
# FAIL line (fewer lines than planned); a non-zero exit without a FAIL line makes its last line FAIL
run() { local what=$1 v; shift; out=$("$@" 2>&1); rc=$?
    v=$(grep '^PASS\|^FAIL' <<<"$out")
    if [ -z "$v" ]; then echo "FAIL $what: $(grep -m1 -i 'error\|char:' <<<"$out" || tail -n1 <<<"$out")"
    elif [ $rc -ne 0 ] && ! grep -q '^FAIL' <<<"$v"; then
        head -n -1 <<<"$v"; echo "FAIL $what: exit $rc without a FAIL line, after: $(tail -n1 <<<"$v")"
    else printf '%s\n' "$v"; fi; }
# run1 WHAT CMD: exactly one line for a check that prints one PASS line or one FAIL line per fault
# (char/cache.tcl check): its PASS line, or one FAIL line holding every FAIL
run1() { local what=$1 v; shift; out=$("$@" 2>&1); rc=$?
    v=$(grep '^PASS\|^FAIL' <<<"$out")
    if [ $rc = 0 ] && [ -n "$v" ] && ! grep -q '^FAIL' <<<"$v" && [ "$(wc -l <<<"$v")" = 1 ]; then printf '%s\n' "$v"
    elif grep -q '^FAIL' <<<"$v"; then echo "FAIL $what: $(awk '/^FAIL /{sub(/^FAIL /, ""); printf "%s%s", (n++ ? "; " : ""), $0}' <<<"$v")"
    else echo "FAIL $what (exit $rc): $(grep -m1 -i 'error\|char:' <<<"$out" || tail -n1 <<<"$out")"; fi; }
# the check must fail and name the cell
# (-t TAG: the brief tag, e.g. "fault lef_pin_moved", right after PASS/FAIL)
expect_fail() { local tag=""; if [ "$1" = -t ]; then tag="[$2] "; shift 2; fi
    local what=$1 name=$2; shift 2; out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "^FAIL.*$name" <<<"$out"; then echo "PASS ${tag}damage $what caught: $(grep -m1 "^FAIL.*$name" <<<"$out")"
    else echo "FAIL ${tag}damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out")"; fi; }

# 1. committed library files equal the regenerated ones (byte for byte), naming the cell
for f in "${views[@]#build/lib/}"; do
    if grep -Fq "Target 'build/lib/$f' not remade because of errors." $C/make.log; then
        echo "FAIL [feature library.views] [feature library.committed_views_regenerate] lib/$f: build/lib/$f not remade, a prerequisite failed (see $C/make.log)"; continue; fi
    run "lib/$f" tclsh char/libdiff.tcl lib/$f build/lib/$f | sed -E 's/^(PASS|FAIL) /\1 [feature library.views] [feature library.committed_views_regenerate] /'
done
# 1b. the typ, slow and fast data came from char/cache only under the key of the current netlists and
#     bench (char/cache.tcl): a stale or missing entry fails naming the cell
for k in typ slow fast; do run1 "char cache $k" tclsh char/cache.tcl check $k $cells; done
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
#    (one line per logic cell and variant: the bench's PASS line, or its FAIL lines of the cell in one)
tclsh verilog/tb.tcl $C/tb.v $cells
for v in "${vvars[@]}"; do
    def=(); [ $v = USE_POWER_PINS ] && def=(-DUSE_POWER_PINS)
    if out=$(iverilog -g2005 -gspecify "${def[@]}" -o $C/tb_$v.vvp $C/tb.v lib/dotaper_hv.v 2>&1); then
        res=$(vvp -n $C/tb_$v.vvp 2>&1)
        for c in "${logic[@]}"; do
            f=$(grep "^FAIL $c: " <<<"$res"); p=$(grep -m1 "^PASS $c: " <<<"$res")
            if [ -n "$f" ]; then echo "FAIL verilog ($v) $c: $(awk -v p="FAIL $c: " '{printf "%s%s", (n++ ? "; " : ""), substr($0, length(p) + 1)}' <<<"$f")"
            elif [ -n "$p" ]; then echo "PASS verilog ($v) ${p#PASS }"
            else echo "FAIL verilog ($v) $c: no line for the cell from the bench: $(tail -n1 <<<"$res")"; fi
        done
    else for c in "${logic[@]}"; do echo "FAIL verilog ($v) $c: iverilog: $(head -n1 <<<"$out")"; done; fi
done
# 5. every cell re-simulated from the extracted netlist at every corner, off the table
#    grid, against the Liberty read by OpenSTA: delay (5 %), transition, input capacitance,
#    internal energy, leakage of one state (10 %); J ngspice runs side by side
for i in 0 1 2; do k=${ks[$i]}
    run "resim $k" tclsh char/resim.tcl $k lib/${libs[$i]} $C/resim_$k -j "$J"
done
# 5b. sequential cells: Liberty constraints re-simulated at value +- max(25 ps, 10 %) (char/seqresim.tcl)
#     (the three corners side by side, each into its own file, printed in corner order)
for i in 0 1 2; do k=${ks[$i]}; run "seqresim $k" tclsh char/seqresim.tcl $k lib/${libs[$i]} $C/seqresim_$k > $C/seqresim_$k.out & done
wait
for k in "${ks[@]}"; do cat $C/seqresim_$k.out; done
# 6. STA of netlists of our cells (tests/cases/sta_*) against ngspice of the same netlist
for c in "${stacases[@]}"; do for i in 0 1; do k=$([ $i = 0 ] && echo typ || echo slow)
    run "sta $c $k" tclsh char/stacheck.tcl ${c%/} $k lib/${libs[$i]} $C/sta_$(basename $c)_$k
done; done
# 7. LEF pins equal the labelled pin shapes of the layout; Metal1 that is not a pin is OBS;
#    rails full width (KLayout). SITE, MACRO site/size/symmetry, pin DIRECTION/USE against
#    the template, the schematic and the Liberty (OpenROAD's LEF reader, OpenSTA)
run lef-vs-layout $PYTHON_EXE char/lefcheck.py lib/dotaper_hv.lef build/cells $(ls cells)
CELLS="$cells" LEF=lib/dotaper_hv.lef LIB=lib/${libs[0]} run lef-src openroad -no_init -no_splash -exit char/lefsrc.tcl

# 8. committed datasheets equal the regenerated ones
if tclsh char/datasheet.tcl $C/datasheets "${NOTES:-spec/notes}" $cells > $C/datasheets.log 2>&1; then
    for c in $cells; do
        if cmp -s docs/datasheets/$c.md $C/datasheets/$c.md; then echo "PASS [feature library.views] docs/datasheets/$c.md equals regenerated"
        else echo "FAIL [feature library.views] docs/datasheets/$c.md differs from regenerated $C/datasheets/$c.md (make datasheets if intended)"; fi
    done
else for c in $cells; do echo "FAIL [feature library.views] docs/datasheets/$c.md: not regenerated: $(tail -n1 $C/datasheets.log)"; done; fi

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
# damage (issue 40): the typ cache is what CI's Liberty comes from; in a copy of it one table number
# of inv_hv_1 changed under its current key must fail the reproduction check (char/repro.sh)
rc_=dotaper_inv_hv_1; mkdir -p $C/damage/cache_repro
cat > $C/damage/cache_repro.tcl <<'TCL'
lassign $argv in out cell
set fd [open $in rb]; set c [encoding convertfrom utf-8 [zlib gunzip [read $fd]]]; close $fd
set dat [dict get $c $cell dat]
if {![regexp -indices {cell_rise \{([0-9.]+)} $dat -> i]} { puts stderr "no cell_rise number in $cell"; exit 1 }
set v [string range $dat {*}$i]
dict set c $cell dat [string replace $dat {*}$i [format %.7g [expr {$v*1.02}]]]
set fd [open $out wb]; puts -nonewline $fd [zlib gzip [encoding convertto utf-8 $c]]; close $fd
TCL
if tclsh $C/damage/cache_repro.tcl char/cache/typ.dat.gz $C/damage/cache_repro/typ.dat.gz $rc_ > $C/damage/cache_repro.log 2>&1; then
    expect_fail "a cell_rise number of $rc_ 2 % off in the typ cache (char/repro.sh)" $rc_ env DOTAPER_CHAR_CACHE=$C/damage/cache_repro bash char/repro.sh $rc_ $C/damage/repro
else echo "FAIL damage typ cache number of $rc_ changed: copy not made ($(tail -n 1 $C/damage/cache_repro.log))"; fi
closing
