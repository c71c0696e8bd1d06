#!/usr/bin/env bash
# Damage tests of the buffer-taper and delay-family checks (char/family.tcl, issue 13), same
# PASS/FAIL format as tests/damage.sh. Broken copies live in build/damage_family (never the
# sources); each replaces one cell's netlist in a typ measurement (CELL=PEX) and the check
# must FAIL naming the cell:
#  1. dotaper_buf_hv_4 drawn with dotaper_buf_hv_2's first stage (one finger): slower than
#     dotaper_buf_hv_2 above its FO4 load
#  2. dotaper_buf_hv_16 replaced by dotaper_buf_hv_8 (renamed): the pair 8/16 is not 15 % faster
#  3. dotaper_dly_hv_2 of the first release (L 2.0 input stage): input capacitance above 10 fF
#  4. the first release's dotaper_dly_hv_1..4: energy per stage not halved
#  5. dotaper_dly_hv_1..4 with minimum-length inner stages: delay per stage off by more than 10 %
#  6. dotaper_dly_hv_3 replaced by dotaper_dly_hv_2 (renamed): delay not increasing with stages
#  7. dotaper_dlygate_hv_03 replaced by dotaper_dlygate_hv_06 (renamed): outside its class
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# one line per damage 1..7 (each expect below); all seven FAIL when the prerequisites are not built
plan 7
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
D=build/damage_family; rm -rf $D; mkdir -p $D
cells=$(make -s -p -n family 2>/dev/null | sed -n 's/^FAM_CELLS := //p' | head -n1)
refs="dotaper_dly_hv_1 dotaper_dly_hv_2 dotaper_dly_hv_3 dotaper_dly_hv_4"
pex=$(for c in $cells; do echo build/cells/$c/pex.spice; done)
rpex=$(for c in $refs; do echo build/family/ref/$c/${c}_pex.spice; done)
pre=""
make -s $pex $rpex build/family/ref_typ.dat > $D/make.log 2>&1 \
    || pre="prerequisites not built (see $D/make.log)"
# gen NAME CELL SPEC: generate CELL from SPEC into $D/NAME and extract it; prints the netlist
# (nothing without the prerequisites: the check is not run then)
gen() {
    [ -z "$pre" ] || return 0
    local n=$1 c=$2 s=$3
    mkdir -p $D/$n
    SPEC="$c {$s}" CELLS=$c MAGOUT=$PWD/$D/$n/mag $MAGIC layout/gen.tcl > $D/$n/gen.log 2>&1
    CELL=$c MAGDIR=$PWD/$D/$n/mag/$c OUTDIR=$D/$n $MAGIC flow/extract.tcl > $D/$n/ext.log 2>&1
    echo $D/$n/${c}_pex.spice
}
# ren FROM TO: FROM's extracted netlist with its subckt renamed TO; prints the netlist
ren() { [ -z "$pre" ] || return 0; mkdir -p $D/ren; sed "s/\b$1\b/$2/g" build/cells/$1/pex.spice > $D/ren/$2.spice; echo $D/ren/$2.spice; }
# run NAME CELLS OVERRIDES...: typ measurement of CELLS with the overrides (a later CELL=PEX
# of the same cell wins), then the check of the measured parts
run() {
    local n=$1 cs=$2; shift 2
    tclsh char/family.tcl measure typ $D/$n.dat $cs "$@" > $D/$n.measure.log 2>&1 || { cat $D/$n.measure.log; return 1; }
    tclsh char/family.tcl check typ $D/$n.dat build/family/ref_typ.dat -partial
}
# expect WHAT PATTERN CMD...: PASS when CMD fails with a FAIL line matching PATTERN (shown);
# one FAIL line, CMD not run, without the prerequisites
expect() {
    local what=$1 pat=$2; shift 2
    if [ -n "$pre" ]; then echo "FAIL damage $what NOT run: $pre"; return; fi
    out=$("$@" 2>&1); rc=$?
    l=$(grep -m1 "^FAIL.*$pat" <<<"$out")
    if [ $rc -ne 0 ] && [ -n "$l" ]; then echo "PASS damage $what caught: $l"
    else echo "FAIL damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out")"; fi
}
bufs="dotaper_inv_hv_1 $(tr ' ' '\n' <<<"$cells" | grep buf_hv | tr '\n' ' ')"
dlys="dotaper_dly_hv_1 dotaper_dly_hv_2 dotaper_dly_hv_3 dotaper_dly_hv_4"
L=$(tclsh <<<'source tech/template.tcl; puts $::tpl::L')

p=$(gen buf4 dotaper_buf_hv_4 "draw_stages {{1 $L} {4 $L}}")
expect "buf_hv_4 with buf_hv_2's first stage (taper)" "dotaper_buf_hv_4 (typ): not slower" run buf4 "$bufs" dotaper_buf_hv_4=$p
expect "buf_hv_16 replaced by buf_hv_8 (pair 15 %)" "dotaper_buf_hv_16 >= 15 % faster" run buf16 "$bufs" dotaper_buf_hv_16=$(ren dotaper_buf_hv_8 dotaper_buf_hv_16)
expect "dly_hv_2 of the first release (input capacitance)" "dotaper_dly_hv_2 (typ): input capacitance" run cin dotaper_dly_hv_2 dotaper_dly_hv_2=build/family/ref/dotaper_dly_hv_2/dotaper_dly_hv_2_pex.spice
ov=$(for c in $refs; do echo $c=build/family/ref/$c/${c}_pex.spice; done)
expect "first-release dly_hv_1..4 (energy per stage)" "energy per edge per stage.*dotaper_dly_hv_1..4" run energy "$dlys" $ov
ov=""
for n in 1 2 3 4; do
    s=$(tclsh <<<"source tech/template.tcl; set l {{1 $L 0.40 0.80}}; for {set i 0} {\$i < $n} {incr i} { lappend l {1 $L 0.40 0.80} }; if {$n % 2} { lappend l {1 $L 0.40 0.80} }; lappend l {1 $L}; puts \"draw_stages {\$l}\"")
    ov="$ov dotaper_dly_hv_$n=$(gen short$n dotaper_dly_hv_$n "$s")"
done
expect "dly_hv_1..4 with minimum-length inner stages (delay per stage)" "delay per stage.*dotaper_dly_hv_1..4" run short "$dlys" $ov
expect "dly_hv_3 replaced by dly_hv_2 (increasing)" "dotaper_dly_hv_3 not slower" run order "$dlys" dotaper_dly_hv_3=$(ren dotaper_dly_hv_2 dotaper_dly_hv_3)
expect "dlygate_hv_03 replaced by dlygate_hv_06 (class)" "dotaper_dlygate_hv_03 (typ): delay" run class dotaper_dlygate_hv_03 dotaper_dlygate_hv_03=$(ren dotaper_dlygate_hv_06 dotaper_dlygate_hv_03)
closing
