#!/usr/bin/env bash
# Damage tests of the Verilog path-delay check (issue 42, verilog/delaycheck.tcl): copies of
# lib/dotaper_hv.v (never the file itself) with one path zeroed, one path's rise and fall swapped,
# one number 0.1 % off (beyond the Liberty's 6-digit rounding) and one path removed must each fail,
# naming the cell; the copy of the file as it is must pass.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
D=build/damage_vdelay; rm -rf $D; mkdir -p $D
TYP=lib/$(tclsh char/common.tcl libbase typ).lib; SLOW=lib/$(tclsh char/common.tcl libbase slow).lib
make -s $TYP $SLOW > $D/make.log 2>&1
cases=(
  "dotaper_dly_hv_4|typ path A->Y zeroed|a zero delay|/^\`else$/,/^\`endif$/ s/(A +=> Y) = ([^)]*);/(A +=> Y) = (0, 0);/"
  "dotaper_dfrbp_hv_1|typ CLK->Q rise and fall swapped|swapped|/^\`else$/,/^\`endif$/ s/(posedge CLK => (Q +: D)) = (\([^,]*\), \([^)]*\));/(posedge CLK => (Q +: D)) = (\2, \1);/"
  "dotaper_inv_hv_1|slow A->Y rise 0.1 % off|Liberty|/^\`ifdef DOTAPER_SLOW$/,/^\`else$/ s/(A -=> Y) = (\([0-9.]*\), /(A -=> Y) = (\1e0*1.001, /"
  "dotaper_nand2_hv_1|typ path B->Y removed|has no path|/^\`else$/,/^\`endif$/ { /(B -=> Y)/d }"
)
plan $(( ${#cases[@]} + 1 + 3 ))
# the control: the file as it is
if out=$(tclsh verilog/delaycheck.tcl lib/dotaper_hv.v $TYP $SLOW 2>&1); then echo "PASS damage_vdelay control: lib/dotaper_hv.v as committed passes ($(tail -n 1 <<<"$out"))"
else echo "FAIL damage_vdelay control: lib/dotaper_hv.v as committed fails: $(grep -m1 '^FAIL' <<<"$out" | cut -c1-200)"; fi
for c in "${cases[@]}"; do
    IFS='|' read -r cell what want sc <<<"$c"
    v=$D/$cell.v
    sed "/^module $cell (/,/^endmodule/{$sc}" lib/dotaper_hv.v > $v
    # the 0.1 % case writes an expression: evaluate it to a number
    if grep -q 'e0\*1.001' $v; then
        awk '{ while (match($0, /[0-9.]+e0\*1\.001/)) { x = substr($0, RSTART, RLENGTH); split(x, p, "e0\\*"); $0 = substr($0, 1, RSTART-1) sprintf("%.6g", p[1]*p[2]) substr($0, RSTART+RLENGTH) } print }' $v > $v.n && mv $v.n $v
    fi
    if cmp -s lib/dotaper_hv.v $v; then echo "FAIL damage_vdelay $cell $what: the copy is unchanged"; continue; fi
    out=$(tclsh verilog/delaycheck.tcl $v $TYP $SLOW 2>&1); rc=$?
    line=$(grep -m1 "^FAIL vdelay $cell: " <<<"$out")
    if [ $rc = 1 ] && [ -n "$line" ] && grep -q -- "$want" <<<"$line"; then echo "PASS damage_vdelay $cell $what caught: ${line:0:220}"
    else echo "FAIL damage_vdelay $cell $what NOT caught (rc=$rc): $(grep -m1 '^FAIL' <<<"$out" | cut -c1-200)"; fi
done
# issue 52: Liberty files short by whole cells. The case c-vdelay-partial-lib (tests/fixtures/: the
# typ and slow Liberty cut after their third cell) must fail naming every one of the 65 other cells
# with specify paths; a slow Liberty without one cell (dly_hv_4) and a Verilog file without one
# module's specify block (nand2_hv_1) must fail naming that cell.
F=tests/fixtures/c-vdelay-partial-lib
npath=$(tclsh <(echo 'set ::gates_only 1; source verilog/delaycheck.tcl; set n 0; dict for {c m} [vd::modules [lindex $argv 0]] { if {[llength [dict get $m typ]]} { incr n } }; puts $n') lib/dotaper_hv.v)
out=$(tclsh verilog/delaycheck.tcl lib/dotaper_hv.v $F/three_cells_typ.lib $F/three_cells_slow.lib 2>&1); rc=$?
k=$(grep -c '^FAIL vdelay dotaper_.*no Liberty arc' <<<"$out")
if [ $rc = 1 ] && [ "$k" = $((npath - 3)) ]; then echo "PASS damage_vdelay case c-vdelay-partial-lib: a Liberty of 3 cells fails naming all $k other cells with specify paths (of $npath)"
else echo "FAIL damage_vdelay case c-vdelay-partial-lib: $k of $((npath - 3)) cells without Liberty arcs named (rc=$rc): $(tail -n 1 <<<"$out" | cut -c1-160)"; fi
awk '/^  cell \(dotaper_dly_hv_4\)/ {skip = 1} skip && /^  }$/ {skip = 0; next} !skip { print }' $SLOW > $D/slow_short.lib
out=$(tclsh verilog/delaycheck.tcl lib/dotaper_hv.v $TYP $D/slow_short.lib 2>&1); rc=$?
if [ $rc = 1 ] && grep -q '^FAIL vdelay dotaper_dly_hv_4: .*slow' <<<"$out" && [ "$(grep -c '^FAIL vdelay dotaper' <<<"$out")" = 1 ]; then echo "PASS damage_vdelay: a slow Liberty without dly_hv_4 fails naming it, and no other cell"
else echo "FAIL damage_vdelay: a slow Liberty without dly_hv_4 (rc=$rc): $(grep -m1 '^FAIL' <<<"$out" | cut -c1-160)"; fi
awk '/^module dotaper_nand2_hv_1 /{m = 1} /^endmodule/{m = 0} m && /^    specify$/ {skip = 1} skip && /^    endspecify$/ {skip = 0; next} !skip { print }' lib/dotaper_hv.v > $D/no_specify.v
out=$(tclsh verilog/delaycheck.tcl $D/no_specify.v $TYP $SLOW 2>&1); rc=$?
if [ $rc = 1 ] && grep -q '^FAIL vdelay dotaper_nand2_hv_1: no specify block' <<<"$out"; then echo "PASS damage_vdelay: a Verilog file without nand2_hv_1's specify block fails naming it"
else echo "FAIL damage_vdelay: a Verilog file without nand2_hv_1's specify block (rc=$rc): $(grep -m1 '^FAIL' <<<"$out" | cut -c1-160)"; fi
closing
