#!/usr/bin/env bash
# Damage tests of the independent Liberty bench (issue 23): six damages planted in copies of the
# Liberty (build/damage_indep/) must be caught by `indep/indep.tcl check` from the measurements
# already made (build/indep/<corner>/<cell>.meas; made here when missing), naming the cell;
# an undamaged copy must judge as the original. Details: tests/damage_indep.tcl.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# the measurements the damages use (one check: all there or made here), the two cache damages (issue
# 40, below); the damages and their control are planned by tests/damage_indep.tcl
plan 3
pairs=("dotaper_nand2_hv_1 typ" "dotaper_nand2_hv_1 slow" "dotaper_nand2_hv_1 fast" "dotaper_inv_hv_1 typ" "dotaper_lsup_hv_1 typ"
       "dotaper_nor2_hv_1 typ" "dotaper_mux2_hv typ")
made=0; failed=""
for ck in "${pairs[@]}"; do
    set -- $ck
    if [ ! -f build/indep/$2/$1.meas ]; then
        mkdir -p build/indep/$2
        if tclsh indep/indep.tcl sim $1 $2 build/indep/$2 > build/indep/$2/$1.log 2>&1 && mv build/indep/$2/$1.$2.meas build/indep/$2/$1.meas; then
            made=$((made + 1))
        else failed="$failed; $1 $2 (build/indep/$2/$1.log)"; fi
    fi
done
if [ -z "$failed" ]; then echo "PASS damage_indep: measurements of the ${#pairs[@]} cells and corners the damages use present ($made simulated here)"
else echo "FAIL damage_indep: simulation failed: ${failed#; }"; fi
# issue 40: a copy of the typ measurement cache with one number of inv_hv_1 changed 2 % under its
# current key must fail the reproduction check (indep/repro.sh) naming the cell
# (the Tcl goes to a file first: `tclsh - ... <<EOF` reads stdin as an interactive shell, which goes on
#  after an error; one such run opened its output before failing and emptied the real cache)
mkdir -p build/damage_indep/cache
cat > build/damage_indep/cache_damage.tcl <<'TCL'
lassign $argv in out cell
set fd [open $in rb]; set c [encoding convertfrom utf-8 [zlib gunzip [read $fd]]]; close $fd
set m [dict get $c $cell meas]
if {![regexp -indices -line {^arc .* d1 ([0-9.e+-]+)} $m -> i]} { puts stderr "no arc delay of $cell"; exit 1 }
dict set c $cell meas [string replace $m {*}$i [format %.7g [expr {[string range $m {*}$i]*1.02}]]]
set fd [open $out wb]; puts -nonewline $fd [zlib gzip [encoding convertto utf-8 $c]]; close $fd
TCL
if tclsh build/damage_indep/cache_damage.tcl indep/cache/typ.meas.gz build/damage_indep/cache/typ.meas.gz dotaper_inv_hv_1 > build/damage_indep/cache.log 2>&1; then
    out=$(DOTAPER_INDEP_CACHE=build/damage_indep/cache bash indep/repro.sh dotaper_inv_hv_1 typ $(ls build/lib/dotaper_hv_typ_*.lib) build/damage_indep/repro 2>&1); rc=$?
    if [ $rc = 1 ] && grep -q "^FAIL indep repro dotaper_inv_hv_1 typ: 1 of" <<<"$out"; then echo "PASS damage_indep: an inv_hv_1 delay 2 % off in a copy of the typ measurement cache caught: ${out:0:180}"
    else echo "FAIL damage_indep: an inv_hv_1 delay 2 % off in a copy of the typ measurement cache NOT caught (rc=$rc): ${out:0:180}"; fi
else echo "FAIL damage_indep: the damaged cache copy was not made: $(tail -n 1 build/damage_indep/cache.log)"; fi
# issue 40: in a copy of the slow measurement cache, nand2_hv_1's key changed (as after an edit of its
# netlist) must fail the freshness check (indep/cache.tcl check, stamp build/indep/cache_<corner>.ok)
mkdir -p build/damage_indep/stale
cat > build/damage_indep/cache_stale.tcl <<'TCL'
lassign $argv in out cell
set fd [open $in rb]; set c [encoding convertfrom utf-8 [zlib gunzip [read $fd]]]; close $fd
dict set c $cell key [string repeat 0 64]
set fd [open $out wb]; puts -nonewline $fd [zlib gzip [encoding convertto utf-8 $c]]; close $fd
TCL
if tclsh build/damage_indep/cache_stale.tcl indep/cache/slow.meas.gz build/damage_indep/stale/slow.meas.gz dotaper_nand2_hv_1 > build/damage_indep/stale.log 2>&1; then
    pairs=(); for c in dotaper_inv_hv_1 dotaper_nand2_hv_1; do pairs+=("$c=$(ls build/lib/dotaper_hv_slow_*.lib)"); done
    out=$(DOTAPER_INDEP_CACHE=build/damage_indep/stale tclsh indep/cache.tcl check slow "${pairs[@]}" 2>&1); rc=$?
    if [ $rc = 1 ] && grep -q "^FAIL indep cache slow: 1 of 2 cells: dotaper_nand2_hv_1 stale" <<<"$out"; then echo "PASS damage_indep: a stale key of nand2_hv_1 in a copy of the slow measurement cache caught: ${out:0:160}"
    else echo "FAIL damage_indep: a stale key of nand2_hv_1 in a copy of the slow measurement cache NOT caught (rc=$rc): ${out:0:160}"; fi
else echo "FAIL damage_indep: the stale cache copy was not made: $(tail -n 1 build/damage_indep/stale.log)"; fi
FIGURE_DIR=build/damage_indep/figures tclsh tests/damage_indep.tcl; rc=$?
closing
# exit status of tests/damage_indep.tcl: 1 when a damage is missed or it stopped
exit $rc
