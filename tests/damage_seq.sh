#!/usr/bin/env bash
# Damage tests of the sequential cells (issue 14): broken copies built in build/damage_seq by the
# generator (layout/gen.tcl, env SPEC/MAGOUT; never the sources) must fail the clocked-sequence
# check (flow/seqcheck.tcl) naming the cell; a Liberty with a setup value zeroed must fail the
# constraint recheck (char/seqresim.tcl). PASS/FAIL lines as tests/damage.sh.
set -u
cd "$(dirname "$0")/.."
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
D=build/damage_seq; rm -rf $D; mkdir -p $D
expect_fail() {  # what name cmd...
    local what=$1 name=$2; shift 2
    out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "FAIL.*$name\|$name.*FAIL" <<<"$out"; then echo "PASS damage $what caught: $(tail -n1 <<<"$out" | cut -c1-300)"
    else echo "FAIL damage $what NOT caught (rc=$rc): $(tail -n1 <<<"$out" | cut -c1-300)"; fi
}
# a copy of dotaper_dfrbp_hv_1 drawn from a changed gate list (layout/cells.tcl helpers), extracted,
# checked with the flip-flop's sequence
mkcopy() {  # name gate-list what
    local n=$1
    SPEC="$n {draw_seq {$2} {CLK D RESET_B} {Q Q_N}}" CELLS=$n MAGOUT=$PWD/$D \
        $MAGIC layout/gen.tcl > $D/gen_$n.log 2>&1
    mkdir -p $D/$n/ext
    CELL=$n MAGDIR=$PWD/$D/$n OUTDIR=$PWD/$D/$n/ext $MAGIC flow/extract.tcl > $D/$n/extract.log 2>&1
    expect_fail "$3" $n tclsh flow/seqcheck.tcl $n $D/$n/ext/${n}_pex.spice typ $D/$n/seq cells/dotaper_dfrbp_hv_1/dotaper_dfrbp_hv_1.seq
}
# gate list of dotaper_dfrbp_hv_1 with one gate replaced (index, new gate)
gates() { tclsh <(echo 'set cells {}; source layout/cells.tcl; set g [seq_dfrbp 1]; foreach {i x} $argv { set g [lreplace $g $i $i [subst $x]] }; puts $g') "$@"; }
# 1. master and slave clock phases swapped: N2 and N3 clocked by the inverted clock CB
mkcopy dotaper_dfrbp_hv_1_ckswap "$(gates 0 '[g_buf CLK cb ck 1]' 2 '[g_nand3 n1 cb r n2]' 5 '[g_nand3 n2 cb n4 n3]')" \
    "dfrbp clock phases swapped (N2, N3 on CB)"
# 2. feedback node cut: the output latch's QI gate takes a floating net instead of QNI
mkcopy dotaper_dfrbp_hv_1_fbcut "$(gates 7 '[g_nand2 n2 qx q]')" "dfrbp output-latch feedback QNI->QI cut"
