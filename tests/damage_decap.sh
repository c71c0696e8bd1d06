#!/usr/bin/env bash
# Damage tests of the fill and decap DC checks (flow/dccheck.tcl, flow/decap.tcl), brief row
# fault decap_weakened. Broken copies are made in build/damage_decap (never the sources).
#  (a) dotaper_decap_hv_9 with its pMOS biased off (gates to VDD, source/drain to VSS; layout and
#      schematic changed together): kit DRC must stay clean and netgen LVS against the changed
#      schematic must still match (a consistent design change, not a DRC or LVS error), and the DC
#      check must fail naming the cell, on the stated capacitance (cells/<cell>/<cell>.decap).
#  (b) the gate decap::gate with numbers: just past the tolerance below and above the stated
#      value fails, just inside on each side passes (every decap cell, every corner it states).
#  (c) fill: a copy of dotaper_fill_hv_4 with an HV nMOS between the rails, and netlists of
#      dotaper_fill_hv_1 with a resistive VDD-VSS path or an extra node, must fail the fill check.
#  (d) a malformed stated-capacitance file: one FAIL line naming the cell, exit 2.
# PASS/FAIL lines as tests/damage.sh.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# every decap cell of the library (each must state its capacitance, (b)); the corners of (a)'s DC check
decaps=(cells/dotaper_decap_hv_*/); dck=(typ slow)
# (a) LVS against the changed and the unchanged schematic, the DC check at each corner, kit DRC,
# the undamaged copy; (b) one per decap cell (the gate's cases are planned by $D/limits.tcl);
# (c) 3; (d) 1
plan $((2 + ${#dck[@]} + 2 + ${#decaps[@]} + 3 + 1))
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
D=build/damage_decap; rm -rf $D; mkdir -p $D
# expect_dc WHAT REGEX CMD...: PASS when CMD fails and a line of its output matches REGEX (grep -E)
# (NAME: the copy it judges, when made by edit() below)
expect_dc() {
    local what=$1 re=$2 name=$3; shift 3
    out=$("$@" 2>&1); rc=$?
    if [ -n "${unsound[$name]:-}" ]; then echo "FAIL damage $what NOT tested: ${unsound[$name]}"
    elif [ $rc -ne 0 ] && grep -Eq "$re" <<<"$out"; then echo "PASS damage $what caught: $(grep -Em1 "$re" <<<"$out")"
    else echo "FAIL damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out")"; fi
}

# copy SRC as NAME under $D/NAME, apply the Magic edits EDITS (Tcl), extract it; unsound[NAME]
# says why the copy is not the one meant (edit not applied, extraction failed), and the checks
# that rest on it fail with it
declare -A unsound=()
edit() {
    local src=$1 n=$2 edits=$3
    mkdir -p $D/$n/ext
    # a renamed copy is loaded, not the source (Magic opens a .mag locked by another run read-only)
    sed "s/\b$src\b/$n/g" cells/$src/$src.mag > $D/$n/$n.mag
    cat > $D/$n/edit.tcl <<TCL
addpath $PWD/$D/$n
load $n -silent
$edits
save $PWD/$D/$n/$n.mag
set f [open $PWD/$D/$n/edit.done w]; puts \$f saved; close \$f
quit -noprompt
TCL
    $MAGIC $D/$n/edit.tcl > $D/$n/edit.log 2>&1
    local why=""
    if grep -q "Error" $D/$n/edit.log || ! grep -q "^saved" $D/$n/edit.done 2>/dev/null; then why="edit of $n not applied (see $D/$n/edit.log)"; fi
    CELL=$n MAGDIR=$PWD/$D/$n OUTDIR=$PWD/$D/$n/ext $MAGIC flow/extract.tcl > $D/$n/extract.log 2>&1
    grep -q "^extract.tcl: done $n" $D/$n/extract.log || why="${why:+$why; }extraction of $n failed (see $D/$n/extract.log)"
    unsound[$n]=$why
}

# (a) decap_hv_9, pMOS biased off
c=dotaper_decap_hv_9; n=${c}_pmos_off
edit $c $n "
# pMOS gates from VSS to VDD: the Metal1 from their poly contact down to VSS cut (end caps of
# 0.05 um kept on both contacts), a Metal1 strap from that contact up to the VDD rail
box 0.42um 1.33um 0.58um 2.02um; erase metal1
box 0.42um 2.28um 0.58um 4.40um; paint metal1
# the nMOS gate strip joined to the pMOS gate strip (both at VDD now); the nMOS gate contact,
# which tied that strip to the pMOS source/drain column, replaced by poly
box 0.69um 1.70um 3.63um 1.90um; paint poly
box 3.74um 1.37um 3.90um 1.53um; erase pc; paint poly; box 3.74um 1.32um 3.90um 2.28um; erase metal1
# pMOS source/drain from VDD to VSS: each contact shortened by 0.18 um and cut off the VDD rail,
# the four joined below by Metal1 and run down to the VSS columns of two nMOS source/drains
foreach x {1.25 2.08 2.91 3.74} {
    box \${x}um 4.05um [expr {\$x+0.16}]um 4.40um; erase hvpdiffc; erase metal1
    box \${x}um 4.05um [expr {\$x+0.16}]um 4.23um; paint hvpdiff
    box \${x}um 2.44um [expr {\$x+0.16}]um 4.10um; paint metal1
}
box 1.25um 2.28um 3.90um 2.44um; paint metal1
box 1.25um 1.33um 1.41um 2.28um; paint metal1
box 2.91um 1.33um 3.07um 2.28um; paint metal1"
# the schematic changed the same way: MP drain/source to VSS, gate to VDD (body stays VDD)
sed -e "s/\b$c\b/$n/" -e 's/^MP VDD VSS VDD VDD /MP VSS VDD VSS VDD /' cells/$c/$c.cdl > $D/$n/$n.cdl
sed "s/\b$c\b/$n/" cells/$c/$c.cdl > $D/$n/${n}_orig.cdl
out=$(tclsh flow/lvs.tcl $n $D/$n/ext/${n}_lvs.spice $D/$n/$n.cdl $D/$n/lvs.rpt 2>&1); rc=$?
if cmp -s $D/$n/$n.cdl $D/$n/${n}_orig.cdl; then echo "FAIL damage $n: the schematic edit changed nothing"
elif [ $rc = 0 ] && grep -q "^LVS $n: match$" <<<"$out"; then echo "PASS damage $n: netgen LVS matches its changed schematic ($out), so only the DC check can catch it"
else echo "FAIL damage $n: netgen LVS against the changed schematic does not match, the damage is not the one of the brief (rc=$rc): $out"; fi
out=$(tclsh flow/lvs.tcl $n $D/$n/ext/${n}_lvs.spice $D/$n/${n}_orig.cdl $D/$n/lvs_orig.rpt 2>&1); rc=$?
if [ -n "${unsound[$n]:-}" ]; then echo "FAIL damage $n: ${unsound[$n]}"
elif [ $rc != 0 ] && grep -q "^LVS $n: FAIL" <<<"$out"; then echo "PASS damage $n: the layout edit took effect (LVS against the unchanged schematic fails: ${out#LVS $n: })"
else echo "FAIL damage $n: LVS against the unchanged schematic matches, the layout edit did not take effect: $out"; fi
for k in "${dck[@]}"; do
    out=$(tclsh flow/dccheck.tcl decap $n $D/$n/ext/${n}_pex.spice $k $D/$n/dc cells/$c/$c.decap 2>&1); rc=$?
    if [ $rc = 1 ] && grep -q "^DC decap $n $k: FAIL.*capacitance [0-9.]* fF is -[0-9.]* % from the stated" <<<"$out"; then
        echo "PASS [fault decap_weakened] $n ($k) fails the DC check on its stated capacitance: $(grep -o 'capacitance [0-9.]* fF is [^)]*)' <<<"$out")"
    else echo "FAIL [fault decap_weakened] $n ($k) NOT caught on its stated capacitance (rc=$rc): $out"; fi
done
# the kit's DRC (flow/drc.py, framed by taps as every cell) passes it too
CELL=$n MAGDIR=$PWD/$D/$n OUT=$PWD/$D/$n/raw.gds $MAGIC flow/gds.tcl > $D/$n/gds.log 2>&1
$PYTHON_EXE flow/gds_post.py $D/$n/raw.gds $D/$n/cell.gds > $D/$n/gds_post.log 2>&1
out=$($PYTHON_EXE flow/drc.py $n $D/$n/cell.gds $D/$n/drc --ctx build/cells/dotaper_tap_hv/cell.gds 2>&1); rc=$?
if [ $rc = 0 ] && grep -q "^DRC ${n}_ctx: clean$" <<<"$out"; then echo "PASS damage $n: kit DRC clean ($(tail -n1 <<<"$out"))"
else echo "FAIL damage $n: kit DRC not clean, the damage is not the one of the brief (rc=$rc): $(tail -n1 <<<"$out")"; fi
# the same bench on an undamaged extraction of the same cell passes (the failure is the damage's)
m=${c}_copy; edit $c $m ""
out=$(tclsh flow/dccheck.tcl decap $m $D/$m/ext/${m}_pex.spice typ $D/$m/dc cells/$c/$c.decap 2>&1); rc=$?
if [ -n "${unsound[$m]:-}" ]; then echo "FAIL undamaged copy $m: ${unsound[$m]}"
elif [ $rc = 0 ]; then echo "PASS undamaged copy $m passes the same DC check: ${out#DC decap $m typ: }"
else echo "FAIL undamaged copy $m fails the DC check (rc=$rc): $out"; fi

# (b) the gate with numbers: 0.01 % of the stated value past the tolerance fails, 0.01 % inside passes
cat > $D/limits.tcl <<'TCL'
source flow/decap.tcl
set sides {below -1 above 1}
set whats {"just past" 0.01 fail "just inside" -0.01 ok}
puts "PLAN [expr {[llength $argv] * [llength $decap::corners] * ([llength $sides] / 2) * ([llength $whats] / 3)}]"
foreach f $argv {
    set c [file rootname [file tail $f]]; set st [decap::stated $f]; set tol [dict get $st tol_pct]
    foreach k $decap::corners {
        set s [dict get $st $k]
        foreach {side sign} $sides {
            foreach {what extra want} $whats {
                set m [expr {$s*(1 + $sign*($tol + $extra)/100.0)}]
                set g [decap::gate $m $s $tol]
                set got [expr {$g eq "ok" ? "ok" : "fail"}]
                set txt "$c $k: measured [format %.4f $m] fF, $what the -$tol/+$tol % band $side the stated $s fF"
                if {$got eq $want} { puts "PASS \[limit decap_weakened\] $txt: [expr {$g eq "ok" ? "passes" : "fails ($g)"}]" } else { puts "FAIL \[limit decap_weakened\] $txt: gate says '$g'" }
            }
        }
    }
}
TCL
# its cases, planned by it; when it stops before stating them, one FAIL line (planned here)
out=$(tclsh $D/limits.tcl cells/dotaper_decap_hv_*/dotaper_decap_hv_*.decap 2>&1); rc=$?
if grep -q '^PLAN [0-9]*$' <<<"$out"; then grep '^PLAN [0-9]*$\|^PASS\|^FAIL' <<<"$out"
    [ $rc = 0 ] || echo "decap gate limits: $D/limits.tcl stopped (exit $rc): $(tail -n1 <<<"$out")"
else plan 1; echo "FAIL decap gate limits: $(tail -n1 <<<"$out")"; fi
# every decap cell of the library states its capacitance
for d in "${decaps[@]}"; do c=$(basename $d)
    if [ -f $d/$c.decap ]; then echo "PASS $c states its capacitance ($d$c.decap)"; else echo "FAIL $c has no $d$c.decap"; fi
done

# (c) fill: an HV nMOS between the rails (drain VDD, source VSS, gate open) in a copy of fill_hv_4
f=dotaper_fill_hv_4; n=${f}_nmos
edit $f $n "
box 0.30um 0.60um 1.70um 1.00um; paint hvndiff
box 0.85um 0.42um 1.30um 1.18um; paint poly
box 0.40um 0.72um 0.56um 0.88um; paint hvndc
box 1.44um 0.72um 1.60um 0.88um; paint hvndc
box 0.40um 0.00um 0.56um 0.88um; paint metal1
box 1.44um 0.72um 1.60um 4.40um; paint metal1"
expect_dc "fill with an HV nMOS between the rails ($n)" "^DC fill $n typ: FAIL.*holds 1 device" $n tclsh flow/dccheck.tcl fill $n $D/$n/ext/${n}_pex.spice typ $D/$n/dc
#     netlists (tests/cases/dccheck): a 1 Tohm resistor between the rails, an isolated node
n=dotaper_fill_hv_1_rpath
expect_dc "fill with a 1 Tohm VDD-VSS path, supply current ($n)" "^DC fill $n typ: FAIL.*supply current" $n tclsh flow/dccheck.tcl fill $n tests/cases/dccheck/$n.spice typ $D/$n/dc
n=dotaper_fill_hv_1_node
expect_dc "fill with a node other than VDD/VSS ($n)" "^DC fill $n typ: FAIL.*node\\(s\\) other than VDD/VSS" $n tclsh flow/dccheck.tcl fill $n tests/cases/dccheck/$n.spice typ $D/$n/dc

# (d) a stated-capacitance file without its fast value: one line naming the cell, exit 2
c=dotaper_decap_hv_9_copy; grep -v '^fast' cells/dotaper_decap_hv_9/dotaper_decap_hv_9.decap > $D/nofast.decap
out=$(tclsh flow/dccheck.tcl decap $c $D/$c/ext/${c}_pex.spice typ $D/nofast_dc $D/nofast.decap 2>&1); rc=$?
if [ $rc = 2 ] && [ "$(wc -l <<<"$out")" = 1 ] && grep -q "^DC decap $c typ: FAIL .*no 'fast'" <<<"$out"; then echo "PASS malformed stated capacitance of $c refused in one line, exit 2: $out"
else echo "FAIL malformed stated capacitance of $c (rc=$rc): $out"; fi
closing
