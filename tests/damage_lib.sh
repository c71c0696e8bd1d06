# Shared helpers of the damage scripts (sourced). Needs MAGIC and D set by the caller.
# expect_fail [-t TAG] WHAT NAME CMD...: PASS when CMD fails and its output names NAME with FAIL;
# -t "fault <id>" puts the brief tag [fault <id>] right after PASS/FAIL (flow/unmet.tcl)
expect_fail() {
    local tag=""; if [ "$1" = -t ]; then tag="[$2] "; shift 2; fi
    local what=$1 name=$2; shift 2
    out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "FAIL.*$name\|$name.*FAIL" <<<"$out"; then echo "PASS ${tag}damage $what caught: $(grep -m1 FAIL <<<"$out")"
    else echo "FAIL ${tag}damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out")"; fi
}
# cut_node CELL NAME: copy CELL as NAME in $D/NAME with a 0.06 um slice cut out of the first
# OBS rectangle on the output track (y0 = 1.990, an inner Metal1 node), extract it, and write
# its schematic (the cell's own, renamed) beside it
cut_node() {
    local c=$1 n=$2 bx0 by0 bx1 by1 xm
    mkdir -p $D/$n
    read bx0 by0 bx1 by1 < <(awk '/^  OBS/{o=1} o&&/^ *RECT /&&$3=="1.990"{print $2,$3,$4,$5; exit}' build/cells/$c/cell.lef)
    xm=$(awk -v a="$bx0" -v b="$bx1" 'BEGIN{printf "%.4f", (a+b)/2}')
    cat > $D/$n/edit.tcl <<TCL
addpath $PWD/cells/$c
load $c -silent
cellname rename $c $n
box [format %.3f [expr {$xm-0.03}]]um ${by0}um [format %.3f [expr {$xm+0.03}]]um ${by1}um
erase metal1
save $PWD/$D/$n/$n.mag
quit -noprompt
TCL
    $MAGIC $D/$n/edit.tcl > $D/$n/edit.log 2>&1
    CELL=$n MAGDIR=$PWD/$D/$n OUTDIR=$D/$n $MAGIC flow/extract.tcl > $D/$n/ext.log 2>&1
    sed "s/\b$c\b/$n/" cells/$c/$c.cdl > $D/$n/$n.cdl
}
