#!/usr/bin/env bash
# Damage tests of the sequential cells (issue 14): broken copies built in build/damage_seq by the
# generator (layout/gen.tcl, env SPEC/MAGOUT; never the sources) must fail the clocked-sequence
# check (flow/seqcheck.tcl) naming the cell; a Liberty with a setup value zeroed must fail the
# constraint recheck (char/seqresim.tcl). PASS/FAIL lines as tests/damage.sh.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# 2 layout copies, 1 Liberty copy, 2 Verilog timing checks, 3 Verilog-model walks
plan 8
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
    if [ -z "$2" ]; then echo "FAIL damage $3 NOT built: no gate list (tests/damage_seq.sh gates)"; return; fi
    SPEC="$n {draw_seq {$2} {CLK D RESET_B} {Q Q_N}}" CELLS=$n MAGOUT=$PWD/$D \
        $MAGIC layout/gen.tcl > $D/gen_$n.log 2>&1
    mkdir -p $D/$n/ext
    CELL=$n MAGDIR=$PWD/$D/$n OUTDIR=$PWD/$D/$n/ext $MAGIC flow/extract.tcl > $D/$n/extract.log 2>&1
    expect_fail "$3" $n tclsh flow/seqcheck.tcl $n $D/$n/ext/${n}_pex.spice typ $D/$n/seq cells/dotaper_dfrbp_hv_1/dotaper_dfrbp_hv_1.seq
}
# gate list of dotaper_dfrbp_hv_1 with gates replaced (index, new gate) or added (+index, new gate);
# the gate replaced is checked to be the one the damage means (its output net)
gates() { tclsh <(echo 'set cells {}; set root [pwd]; source tech/template.tcl; source layout/cells.tcl; set g [seq_dfrbp 1]; foreach {i x} $argv { if {[string index $i 0] eq "+"} { set g [linsert $g [string range $i 1 end] [subst $x]] } else { set new [subst $x]; if {[lindex $g $i 2] ne [lindex $new 2]} { puts stderr "damage_seq: gate $i of seq_dfrbp drives [lindex $g $i 2], not [lindex $new 2]"; exit 2 }; set g [lreplace $g $i $i $new] } }; puts $g') "$@"; }
# 1. clock phase inverted: N2 and N3 clocked by CB, an inverter of CLK (a negative-edge flip-flop)
mkcopy dotaper_dfrbp_hv_1_ckswap "$(gates 0 '[g_nand3 n1 cb r n2]' 4 '[g_nand3 n2 cb n4 n3]' +end '[g_inv CLK cb]')" \
    "dfrbp clock phase inverted (N2, N3 on CB = !CLK)"
# 2. feedback node cut: the output latch's QI gate takes a floating net instead of QNI
mkcopy dotaper_dfrbp_hv_1_fbcut "$(gates 6 '[g_nand2 n2 qx q]')" "dfrbp output-latch feedback QNI->QI cut"
# 3. Liberty with the setup of dotaper_dfrbp_hv_1 zeroed (typ, every setup_rising table of pin D):
#    the constraint recheck (char/seqresim.tcl) must fail naming the cell
lib=lib/$(tclsh char/common.tcl libbase typ).lib
cell=dotaper_dfrbp_hv_1
awk -v c="$cell" '
  /^  cell \(/ { inc = ($0 ~ "cell \\(" c "\\)") }
  inc && /^    pin \(D\)/ { inpin = 1 } inc && /^    pin \(/ && !/pin \(D\)/ { inpin = 0 }
  inpin && /timing_type : setup_rising/ { insetup = 1 } inpin && /timing_type : hold_rising/ { insetup = 0 }
  insetup && /^ +"/ { gsub(/-?[0-9.]+(e-?[0-9]+)?/, "0") }
  { print }' $lib > $D/setup0.lib
if cmp -s $lib $D/setup0.lib; then echo "FAIL damage setup zeroed: the copy of $lib is unchanged"
else expect_fail "setup of $cell zeroed in the typ Liberty (seqresim)" $cell tclsh char/seqresim.tcl typ $D/setup0.lib $D/seqresim $cell; fi
# 4. Verilog model: a setup violation must make Q unknown (behavioural timing check, notifier);
#    the same stimulus with the data early captures it
cat > $D/tb_setup.v <<'EOV'
`timescale 1ns/1ps
module tb;
    reg ck = 0, d = 0, rb = 0;
    wire q, qn;
    dotaper_dfrbp_hv_1 u (.CLK(ck), .D(d), .RESET_B(rb), .Q(q), .Q_N(qn));
    initial begin
        #5 rb = 1;
        #5 d = 1; #5 ck = 1; #5 ck = 0;
        if (q !== 1'b1) $display("FAIL verilog setup: data 5 ns before the edge not captured (q=%b)", q);
        else $display("PASS verilog setup: data 5 ns before the edge captured");
        #5 d = 0; #0.001 ck = 1; #5;
        if (q !== 1'bx) $display("FAIL verilog setup violation: data 1 ps before the edge gave q=%b, expected x", q);
        else $display("PASS verilog setup violation: data 1 ps before the edge gives q=x (notifier %b)", u.notifier);
        $finish;
    end
endmodule
EOV
if iverilog -g2005 -gspecify -o $D/tb_setup.vvp $D/tb_setup.v lib/dotaper_hv.v > $D/iverilog.log 2>&1; then
    vvp -n $D/tb_setup.vvp | grep '^PASS\|^FAIL'
else for w in "data 5 ns before the edge" "setup violation"; do echo "FAIL verilog setup ($w): iverilog: $(grep -m1 -i error $D/iverilog.log)"; done; fi
# 5. Verilog model against the extracted netlist (issue 37, flow/seqwalk.tcl): copies of
#    lib/dotaper_hv.v with (a) dfrbp_hv_1's asynchronous clear made synchronous (negedge RESET_B out
#    of the sensitivity list) and (b) dfsrbp_hv_1's preset no longer applied when RESET_B is released
#    while SET_B is held (the fault of issue 37); each must fail the seeded walk at typ naming the cell,
#    (b) also the case c-dfsrbp-release
vdamage() {  # cell what sed-script [case]
    local cell=$1 what=$2 sc=$3 case=${4:-}
    local v=$D/$cell.v
    sed "/^module $cell (/,/^endmodule/{$sc}" lib/dotaper_hv.v > $v
    if cmp -s lib/dotaper_hv.v $v; then
        for w in walk ${case:+$case}; do echo "FAIL damage $what ($w) NOT built: the copy of lib/dotaper_hv.v is unchanged"; done; return
    fi
    expect_fail "$what (seeded walk)" $cell tclsh flow/seqwalk.tcl $cell build/cells/$cell/pex.spice typ $v $D/walk_$cell
    [ -n "$case" ] && expect_fail "$what ($case)" $cell tclsh flow/seqwalk.tcl $cell build/cells/$cell/pex.spice slow $v $D/case_$cell tests/fixtures/$case/vectors.tsv
}
vdamage dotaper_dfrbp_hv_1 "Verilog model of dfrbp_hv_1 with a synchronous clear" \
    's/^\(    always @(posedge CLK\) or negedge RESET_B) begin$/\1) begin/'
vdamage dotaper_dfsrbp_hv_1 "Verilog model of dfsrbp_hv_1 keeping Q=0 when RESET_B is released under SET_B" \
    '/^        if (!SET_B) iq <= 1.b1;$/d; s/^        else if (\$realtime - t_c < REMOVAL_RISING_RESET_B/        if ($realtime - t_c < REMOVAL_RISING_RESET_B/' c-dfsrbp-release
closing
