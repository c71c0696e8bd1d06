#!/usr/bin/env bash
# Damage for the ORFS platform (flow/orfs/): copies of the built platform with one file broken
# are run through ORFS up to the floorplan (tracks, rows, taps, power grid are all made there)
# and flow/orfs/platcheck.tcl must fail naming what is wrong; the intact copy must pass.
#   m2offset  make_tracks.tcl puts Metal2 tracks at x = k*0.48 instead of 0.24 + k*0.48
#   tapint    tapcell.tcl spaces taps at 2 x tap_max instead of tap_max
#   railw     pdn.tcl draws the Metal1 followpins narrower than the template's rails
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
D=build/orfs/damage; P=build/orfs/platform
# name  file  sed expression
cases=(
  "intact   -                -"
  "m2offset make_tracks.tcl  s/-x_offset \$tpl::m2_xoff/-x_offset 0.0/"
  "tapint   tapcell.tcl      s/-distance \[expr {\$tpl::tap_max \/ 2.0}\]/-distance \$tpl::tap_max/"
  "railw    pdn.tcl          s/-width \$tpl::rail_w -followpins/-width 0.30 -followpins/"
)
plan ${#cases[@]}   # one line per case (all FAIL when the platform is not built)
# what the check must name for each case
declare -A want=([m2offset]="Metal2 tracks" [tapint]="tapless run" [railw]="followpin of width")
pre=""
make -s orfs-platform > build/orfs.damage.make.log 2>&1 || pre="platform not built (see build/orfs.damage.make.log)"
run() {
    local name=$1 file=$2 expr=$3 w=$D/$1
    cp -r $P $w.plat
    if [ "$file" != - ]; then
        sed -i "$expr" $w.plat/$file
        if cmp -s $P/$file $w.plat/$file; then echo "NOTAPPLIED"; return; fi
    fi
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$PWD/tests/cases/orfs/cmp8/config.mk" PLATFORM_DIR="$PWD/$w.plat" \
        WORK_HOME="$PWD/$w" NUM_CORES=1 floorplan > $w.log 2>&1 || { echo "ORFSFAIL"; return; }
    ODB=$w/results/dotaper_hv/cmp8/base/2_floorplan.odb TOP=cmp8 TPL=tech/template.tcl STAGE=floorplan \
        openroad -exit -no_init flow/orfs/platcheck.tcl > $w.check.log 2>&1
    echo "rc=$?"
}
if [ -z "$pre" ]; then
    rm -rf $D; mkdir -p $D
    for c in "${cases[@]}"; do
        read -r name file expr <<< "$c"
        ( r=$(run "$name" "$file" "$expr"); echo "$r" > $D/$name.result ) &
    done
    wait
fi
for c in "${cases[@]}"; do
    read -r name file expr <<< "$c"
    if [ -n "$pre" ]; then echo "FAIL damage orfs $name: $pre"; continue; fi
    r=$(cat $D/$name.result 2>/dev/null)
    if [ "$name" = intact ]; then
        if [ "$r" = rc=0 ]; then echo "PASS damage orfs control: intact platform passes the platform check at floorplan"
        else echo "FAIL damage orfs control: intact platform ($r, see $D/intact.check.log $D/intact.log)"; fi
        continue
    fi
    msg=$(grep -m1 "PLATCHECK FAIL cmp8: .*${want[$name]}" $D/$name.check.log 2>/dev/null)
    if [ "$r" = rc=1 ] && [ -n "$msg" ]; then echo "PASS damage orfs $name: ${msg#PLATCHECK FAIL }"
    else echo "FAIL damage orfs $name: not caught as '${want[$name]}' ($r, see $D/$name.check.log)"; fi
done
closing
