#!/usr/bin/env bash
# Synthesis onto the library (issue 14, flow/synth/synth.mk): gcd mapped by `abc -liberty` and by
# the mux2 techmap, each proven equal to the RTL; the committed docs/synth.md regenerates identically;
# a damaged netlist (one NAND2 made a NOR2) must fail the equivalence check naming the instance.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
J=${JOBS:-$(nproc)}
maps=(abc mux)
# per mapping: mapped and proven, flip-flops mapped; abc's cell use; the report; the damage
plan $((2 * ${#maps[@]} + 3))
make -k -j"$J" build/synth/gcd_abc.equiv.ok build/synth/gcd_mux.equiv.ok > build/synth.log 2>&1
for m in "${maps[@]}"; do
    if [ -e build/synth/gcd_$m.equiv.ok ]; then echo "PASS synth gcd $m: mapped, equal to the RTL"
    else echo "FAIL synth gcd $m: $(grep -h "gcd $m" build/synth.log | tail -n 1)"; fi
done
# abc must have used the new logic cells (not only inverters and muxes)
if [ -e build/synth/gcd_abc.stat ] && grep -Eq "dotaper_(nand|nor|a21oi|o21ai|a22oi)" build/synth/gcd_abc.stat; then
    echo "PASS synth gcd abc: NAND/NOR/AOI/OAI cells used"
else echo "FAIL synth gcd abc: no NAND/NOR/AOI/OAI cell in build/synth/gcd_abc.stat"; fi
# every flip-flop mapped onto the library (no generic $_DFF cell left)
for m in "${maps[@]}"; do
    st=build/synth/gcd_$m.stat
    if [ -e $st ] && grep -q dotaper_dfrbp_hv_1 $st && ! grep -q '\$_DFF\|\$_SDFF\|\$_DLATCH\|\$dff' $st; then
        echo "PASS synth gcd $m: $(awk '$NF=="dotaper_dfrbp_hv_1" {print $1; exit}' $st) flip-flops on dotaper_dfrbp_hv_1, no generic flip-flop"
    else echo "FAIL synth gcd $m: generic flip-flops left or no dotaper_dfrbp_hv_1 in $st"; fi
done
# committed report equals the regenerated one
rm -f build/synth/synth.md
if [ -e build/synth/gcd_abc.stat ] && [ -e build/synth/gcd_mux.stat ] && tclsh flow/synth/report.tcl build/synth/synth.md build/synth/gcd_abc.stat build/synth/gcd_mux.stat \
   && cmp -s docs/synth.md build/synth/synth.md; then echo "PASS docs/synth.md equals regenerated"
else echo "FAIL docs/synth.md differs from build/synth/synth.md (make synth if intended)"; fi
# damage: first dotaper_nand2_hv_1 instance becomes a dotaper_nor2_hv_1
d=build/synth/damage; mkdir -p $d
inst=$(grep -m1 -E "^\s*dotaper_nand2_hv_1 " build/synth/gcd_abc.v 2>/dev/null | awk '{print $2}')
if [ -z "$inst" ]; then echo "FAIL damage synth: no dotaper_nand2_hv_1 in build/synth/gcd_abc.v"
else
    awk -v i="$inst" '$1=="dotaper_nand2_hv_1" && $2==i && !done {sub("dotaper_nand2_hv_1","dotaper_nor2_hv_1"); done=1} {print}' build/synth/gcd_abc.v > $d/gcd_abc.v
    if SRC=$FLOW_HOME/designs/src/gcd/gcd.v TOP=gcd NET=$d/gcd_abc.v VLIB=build/lib/dotaper_hv.v yosys -q -l $d/equiv.log -c flow/synth/equiv.tcl > /dev/null 2>&1; then
        echo "FAIL damage synth: NAND2 $inst made a NOR2, equivalence still proven"
    else echo "PASS damage synth: NAND2 $inst made a NOR2 in gcd_abc.v, equivalence check fails"; fi
fi
closing
