#!/usr/bin/env bash
# Damage tests for the Liberty and LEF checks (issue 11, items 7 and 8). Each damages a
# copy of a committed library file (char/damage.tcl, char/damage_gds.py; never the
# sources) and passes only if the check meant for it fails and names the cell or site.
# Liberty (char/resim.tcl, OpenSTA against ngspice): input capacitance +50 %, an
# internal-power group doubled, rise/fall swapped in the fast corner.
# LEF (char/lefsrc.tcl with OpenROAD's LEF reader, char/lefcheck.py with KLayout's):
# a pin DIRECTION changed, an OBS removed, the SITE SYMMETRY and SIZE changed, a VDD rail
# narrowed in the LEF and the layout alike (as a regenerated LEF of a narrowed rail).
# One "PASS ..."/"FAIL ..." line per damage, like tests/damage.sh (a damage that could not be made
# fails in its own line), and one for the make of the prerequisites.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# one line for the prerequisites' make, then one per expect_fail below: 4 Liberty damages, 5 LEF damages
plan $((1 + 4 + 5))
J=${JOBS:-$(nproc)}
D=build/check_lib; rm -rf $D; mkdir -p $D/gds
cells=$(ls cells)
if make -k -j"$J" $(for c in $cells; do echo build/cells/$c/pex.spice build/cells/$c/cell.gds; done) > $D/make.log 2>&1; then
    echo "PASS damage_libcheck: make of the pex.spice and cell.gds of every cell"
else echo "FAIL damage_libcheck: make: $(tail -n1 $D/make.log)"; fi
lib() { echo "lib/$(tclsh char/common.tcl libbase $1).lib"; }
# a damaged copy that could not be made (dmg, char/damage_gds.py): the next expect_fail prints
# its one FAIL line with the reason instead of running the check
derr=""
# the check must fail and name the cell (or site) in a FAIL line matching PATTERN
# (-t TAG: the brief tag, e.g. "fault liberty_cap_changed", right after PASS/FAIL)
expect_fail() { local tag=""; if [ "$1" = -t ]; then tag="[$2] "; shift 2; fi
    local what=$1 pat=$2; shift 2
    if [ -n "$derr" ]; then echo "FAIL ${tag}damage $what NOT made: $derr"; derr=""; return; fi
    out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "^FAIL.*$pat" <<<"$out"; then echo "PASS ${tag}damage $what caught: $(grep -m1 "^FAIL.*$pat" <<<"$out")"
    else echo "FAIL ${tag}damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out")"; fi; }
dmg() { tclsh char/damage.tcl "$@" >> $D/damage.log 2>&1 || derr="${derr:+$derr; }char/damage.tcl $*: $(tail -n1 $D/damage.log)"; }
lefsrc() { LEF=$1 LIB=$(lib typ) CELLS=${2:-} openroad -no_init -no_splash -exit char/lefsrc.tcl; }

# Liberty: each on its own cell and corner
c=dotaper_inv_hv_1
dmg cap $(lib typ) $D/cap.lib $c A 1.5
expect_fail -t "fault liberty_cap_changed" "input capacitance of $c/A +50 % (typ, resim)" "resim $c typ.*cin" tclsh char/resim.tcl typ $D/cap.lib $D/resim_cap $c
c=dotaper_mux2_hv
dmg power $(lib slow) $D/power.lib $c A0 2
expect_fail -t "fault liberty_power_doubled" "internal power of $c A0->Y doubled (slow, resim)" "resim $c slow.*energy" tclsh char/resim.tcl slow $D/power.lib $D/resim_power $c
c=dotaper_nand2_hv_1
dmg table $(lib typ) $D/trans.lib $c rise_transition 2
expect_fail -t "fault liberty_transition_doubled" "rise_transition tables of $c x2 (typ, resim)" "resim $c typ.*rise_transition" tclsh char/resim.tcl typ $D/trans.lib $D/resim_trans $c
c=dotaper_inv_hv_2
dmg swap $(lib fast) $D/swap.lib $c
expect_fail -t "fault liberty_fast_swap" "rise/fall tables of $c swapped (fast, resim)" "resim $c fast.*cell_rise" tclsh char/resim.tcl fast $D/swap.lib $D/resim_swap $c

# LEF
c=dotaper_inv_hv_1
dmg lefdir lib/dotaper_hv.lef $D/dir.lef $c A OUTPUT
expect_fail -t "fault lef_attributes" "DIRECTION of $c/A set to OUTPUT (lef-src)" "lef-src $c: .*pin A" lefsrc $D/dir.lef $c
c=dotaper_buf_hv_1
dmg lefobs lib/dotaper_hv.lef $D/obs.lef $c
expect_fail -t "fault lef_attributes" "OBS of $c removed (lef-obs)" "lef-obs $c" $PYTHON_EXE char/lefcheck.py $D/obs.lef build/cells $c
s=$(sed -n 's/^\s*variable site_name\s\+\(\S\+\).*/\1/p' tech/template.tcl)
dmg lefsite lib/dotaper_hv.lef $D/sym.lef $s SYMMETRY "X Y"
expect_fail -t "fault lef_attributes" "SYMMETRY of SITE $s set to X Y (lef-site)" "lef-site $s: .*SYMMETRY" lefsrc $D/sym.lef dotaper_inv_hv_1
dmg lefsite lib/dotaper_hv.lef $D/size.lef $s SIZE "0.480 BY 5.040"
expect_fail -t "fault lef_attributes" "SIZE of SITE $s set to 0.48 x 5.04 (lef-site)" "lef-site $s: .*SIZE" lefsrc $D/size.lef dotaper_inv_hv_1
c=dotaper_mux2_hv
dmg lefrail lib/dotaper_hv.lef $D/rail.lef $c VDD 0.48
$PYTHON_EXE char/damage_gds.py build/cells/$c/cell.gds $D/gds/$c/cell.gds rail VDD 0.48 >> $D/damage.log 2>&1 \
    || derr="${derr:+$derr; }char/damage_gds.py: $(tail -n1 $D/damage.log)"
expect_fail "VDD rail of $c narrowed by 0.48 um in LEF and layout (lef-rails)" "lef-rails $c" $PYTHON_EXE char/lefcheck.py $D/rail.lef $D/gds $c
closing
