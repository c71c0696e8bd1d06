#!/usr/bin/env bash
# Damage for the gcd sign-off (flow/orfs/gcd.mk, damage.ok): copies of the routed gcd's files are
# broken under build/orfs/gcd/damage/ and each check must fail, naming the cause.
#   GLS (flow/orfs/gls.sh): one NAND2 replaced by a NOR2 in the netlist; the real SDF at a clock
#       20 % shorter than OpenSTA's typ minimum period (I/O delays at their absolute value for T)
#   STA (flow/orfs/sta.tcl): SDC without output delays (unconstrained endpoints); SPEF without
#       one net's parasitics; slow Liberty without dotaper_nand2_hv_1; clock 20 % below the typ
#       minimum period (setup at typ); 1.5 ns hold uncertainty (hold; the routed gcd at the spec's
#       constraints holds 0.66 ns at typ and 1.07 ns at slow)
#   KLayout LVS (flow/klvs.py block): routed CDL with one NAND2's input and output swapped
# Needs build/orfs/gcd/{gls,klvs}.ok. One PASS/FAIL line per case.
set -u
cd "$(dirname "$0")/.."
G=build/orfs/gcd
R=$G/results/dotaper_hv/gcd/base
D=$G/damage
rm -rf $D; mkdir -p $D
LIBT=lib/dotaper_hv_typ_3p30V_25C.lib
LIBS_=lib/dotaper_hv_slow_3p00V_125C.lib
T=$(sed -n 's/^period_ns=//p' $G/sta/sta.facts)
W=$(sed -n 's/^setup_wns_typ=//p' $G/sta/sta.facts)
TF=$(awk -v t="$T" -v w="$W" 'BEGIN { printf "%.3f", 0.8 * (t - w) }')

# --- GLS ---
inst=$(grep -m1 -o '^ *dotaper_nand2_hv_1 [^ ]*' $R/6_final.v | awk '{print $2}')
sed "0,/^ *dotaper_nand2_hv_1 /s//  dotaper_nor2_hv_1 /" $R/6_final.v > $D/6_final.v
if cmp -s $D/6_final.v $R/6_final.v; then echo "FAIL damage gcd GLS: no NAND2 to replace"; else
  if GCD_RTL=$FLOW_HOME/designs/src/gcd/gcd.v NET=$D/6_final.v SDF=$G/sta/gcd_typ.sdf CLK_NS=$T OUT=$D/gls_nor \
       TB=tests/cases/orfs/gcd/gcd_tb.sv bash flow/orfs/gls.sh > $D/gls_nor.log 2>&1; then
    echo "FAIL damage gcd GLS: NAND2 $inst replaced by NOR2 passes"
  elif grep -q "^GLS FAIL" $D/gls_nor.log; then echo "PASS damage gcd GLS: NAND2 $inst replaced by NOR2 caught ($(grep -m1 '^GLS FAIL' $D/gls_nor.log))"
  else echo "FAIL damage gcd GLS: NOR2 netlist failed without the testbench's verdict (see $D/gls_nor.log)"; fi
fi
# the I/O delays at their absolute value for T (20 % of T), as the minimum period T - WNS keeps them
# (issue 49: with the spec's 20 % of a 12 ns clock, an I/O share scaled down with the short clock
# left the register-to-output path enough time)
IOT=$(awk -v t="$T" 'BEGIN { printf "%.4f", 0.2 * t }')
if GCD_RTL=$FLOW_HOME/designs/src/gcd/gcd.v NET=$R/6_final.v SDF=$G/sta/gcd_typ.sdf CLK_NS=$TF OUT=$D/gls_fast VDEFS="-DIO_NS=$IOT" \
     TB=tests/cases/orfs/gcd/gcd_tb.sv bash flow/orfs/gls.sh > $D/gls_fast.log 2>&1; then
  echo "FAIL damage gcd GLS: clock $TF ns (0.8 x typ minimum period) passes: SDF delays not in effect"
elif grep -q "^GLS FAIL" $D/gls_fast.log; then echo "PASS damage gcd GLS: clock $TF ns (0.8 x typ minimum period) caught ($(grep -m1 '^GLS FAIL' $D/gls_fast.log))"
else echo "FAIL damage gcd GLS: fast clock failed without the testbench's verdict (see $D/gls_fast.log)"; fi

# --- STA ---
sta_case() { # name expect-regexp NET SPEF SDC LIBS [env...]
    local name=$1 exp=$2 net=$3 spef=$4 sdc=$5 libs=$6; shift 6
    mkdir -p $D/sta_$name
    if env NET=$net SPEF=$spef SDC=$sdc TOP=gcd OUT=$D/sta_$name LIBS="$libs" "$@" \
         sta -no_init -no_splash -exit flow/orfs/sta.tcl > $D/sta_$name.log 2>&1 && grep -q "^STA done" $D/sta_$name.log; then
        echo "FAIL damage gcd STA $name: passes"
    elif grep -Eq "^STA FAIL: .*$exp" $D/sta_$name.log; then echo "PASS damage gcd STA $name: $(grep -m1 '^STA FAIL' $D/sta_$name.log)"
    else echo "FAIL damage gcd STA $name: failed without '$exp' (see $D/sta_$name.log)"; fi
}
L2="typ $LIBT slow $LIBS_"
grep -v set_output_delay $R/6_final.sdc > $D/noout.sdc
sta_case no_output_delay "unconstrained endpoints" $R/6_final.v $R/6_final.spef $D/noout.sdc "$L2"
# drop the parasitics of the first net that has a load (its *D_NET block)
dn=$(awk '/^\*D_NET/ {n=$2} /^\*CONN/ {c=1} c && /^\*I .* I / && n {print n; exit}' $R/6_final.spef)
awk -v n="$dn" '/^\*D_NET/ {skip = ($2 == n)} !skip {print} /^\*END/ && skip {skip=0}' $R/6_final.spef > $D/nonet.spef
sta_case no_parasitics "without parasitics" $R/6_final.v $D/nonet.spef $R/6_final.sdc "$L2"
sed 's/cell *( *dotaper_nand2_hv_1 *)/cell (dotaper_nand2_hv_1x)/' $LIBS_ > $D/dotaper_hv_slow_3p00V_125C.lib
# (OpenSTA's link already refuses it, naming cell and corner; sta.tcl's own check names it too)
sta_case no_liberty_cell "dotaper_nand2_hv_1( \(slow\)| for corner slow)" $R/6_final.v $R/6_final.spef $R/6_final.sdc "typ $LIBT slow $D/dotaper_hv_slow_3p00V_125C.lib"
sed -E "s/-period [0-9.]+/-period $TF/" $R/6_final.sdc > $D/fast.sdc
sta_case setup_typ "negative slack: setup at typ" $R/6_final.v $R/6_final.spef $D/fast.sdc "$L2" SETUP_CORNERS=typ HOLD_CORNERS="typ slow"
{ cat $R/6_final.sdc; echo "set_clock_uncertainty -hold 1.5 [get_clocks *]"; } > $D/hold.sdc
sta_case hold "negative slack: hold at typ, hold at slow" $R/6_final.v $R/6_final.spef $D/hold.sdc "$L2" SETUP_CORNERS=typ HOLD_CORNERS="typ slow"

# --- KLayout LVS ---
# first NAND2 of the routed CDL: its A and Y nets swapped
awk '!d && /^X.* dotaper_nand2_hv_1$/ { n=split($0, f, " "); t=f[2]; f[2]=f[n-1]; f[n-1]=t; s=f[1]; for (i=2;i<=n;i++) s=s" "f[i]; print s; d=1; next } {print}' \
    $G/lvs_ref.cdl > $D/lvs_ref.cdl
if cmp -s $D/lvs_ref.cdl $G/lvs_ref.cdl; then echo "FAIL damage gcd KLayout LVS: no NAND2 line in $G/lvs_ref.cdl"
elif $PYTHON_EXE flow/klvs.py block gcd $R/6_final.gds $D/lvs_ref.cdl $D/klvs > $D/klvs.log 2>&1; then
  echo "FAIL damage gcd KLayout LVS: NAND2 with A and Y swapped passes"
elif grep -q "^KLVS gcd: .*\(mismatch\|Mismatch\|NoMatch\|only in\)" $D/klvs.log || grep -qi "fail" $D/klvs.log; then
  echo "PASS damage gcd KLayout LVS: NAND2 with A and Y swapped caught ($(head -n 1 $D/klvs.log | sed 's/; net .*//; s/ (see .*//'))"
else echo "FAIL damage gcd KLayout LVS: failed without a verdict (see $D/klvs.log)"; fi
