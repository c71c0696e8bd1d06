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
plan $(( ${#cases[@]} + 1 ))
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
closing
