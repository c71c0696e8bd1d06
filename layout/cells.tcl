# The library: cell name -> generator call (name is inserted as first argument)
set cells [dict create \
    dotaper_inv_hv_1   {draw_inv 1 inv} \
    dotaper_inv_hv_2   {draw_inv 2 inv} \
    dotaper_inv_hv_3   {draw_inv 3 inv} \
    dotaper_inv_hv_4   {draw_inv 4 inv} \
    dotaper_inv_hv_6   {draw_inv 6 inv} \
    dotaper_inv_hv_8   {draw_inv 8 inv} \
    dotaper_inv_hv_12  {draw_inv 12 inv} \
    dotaper_inv_hv_16  {draw_inv 16 inv} \
    dotaper_tiehi_hv   {draw_inv 1 tiehi} \
    dotaper_tielo_hv   {draw_inv 1 tielo} \
    dotaper_tap_hv     {draw_tap} \
    dotaper_fill_hv_1  {draw_fill 1} \
    dotaper_fill_hv_2  {draw_fill 2} \
    dotaper_fill_hv_4  {draw_fill 4} \
    dotaper_decap_hv_9  {draw_decap 3} \
    dotaper_decap_hv_16 {draw_decap 7} \
    dotaper_dlygate_hv {draw_stages {{1 0.45} {1 2.0} {1 2.0} {1 0.45}}} \
    dotaper_mux2_hv    {draw_mux2} \
    dotaper_dly_prog_hv {draw_dlyprog 2} \
    dotaper_nand2_hv_1 {draw_logic {{{A B} {VSS - Y} {VDD Y VDD}}} {} Y} \
    dotaper_nor2_hv_1  {draw_logic {{{A B} {VSS Y VSS} {VDD - Y}}} {} Y} \
    dotaper_nand2_hv_2 {draw_logic {{{A A B B} {x VSS x Y x} {VDD Y VDD Y VDD}}} {{x n hi 0 2} {x n lo 2 4}} Y} \
    dotaper_nor2_hv_2  {draw_logic {{{A A B B} {VSS Y VSS Y VSS} {x VDD x Y x}}} {{x p lo 0 2} {x p hi 2 4}} Y} \
    dotaper_and2_hv_1  {draw_logic {{{A B nb} {nb - VSS X} {VDD nb VDD X}}} {} X} \
    dotaper_or2_hv_1   {draw_logic {{{A B nb} {VSS nb VSS X} {nb - VDD X}}} {} X} \
    dotaper_nand3_hv_1 {draw_logic {{{A B C} {VSS - - Y} {VDD Y VDD Y}}} {} Y} \
    dotaper_nor3_hv_1  {draw_logic {{{A B C} {VSS Y VSS Y} {VDD - - Y}}} {} Y} \
    dotaper_a21oi_hv_1 {draw_logic {{{B1 A1 A2} {VSS Y - VSS} {Y p VDD p}}} {{p p lo 1 3}} Y} \
    dotaper_o21ai_hv_1 {draw_logic {{{B1 A1 A2} {Y n VSS n} {VDD Y - VDD}}} {{n n hi 1 3}} Y} \
    dotaper_nand2b_hv_1 {draw_logic {{{B a A_N} {Y - VSS a} {VDD Y VDD a}}} {} Y} \
    dotaper_nor2b_hv_1 {draw_logic {{{A b B_N} {VSS Y VSS b} {Y - VDD b}}} {} Y} \
    dotaper_and3_hv_1  {draw_logic {{{A B C nb} {nb - - VSS X} {nb VDD nb VDD X}}} {} X} \
    dotaper_or3_hv_1   {draw_logic {{{A B C nb} {nb VSS nb VSS X} {nb - - VDD X}}} {} X} \
    dotaper_a22oi_hv_1 {draw_logic {{{A1 A2 B1 B2} {VSS - Y - VSS} {p VDD p Y p}}} {{p p lo 0 2} {p p hi 2 4}} Y} \
    dotaper_a21o_hv_1  {draw_logic {{{A1 A2 B1} {VSS - yb VSS} {p VDD p yb}} {{yb} {VSS X} {VDD X}}} {{p p lo 0 2}} X} \
    dotaper_o21a_hv_1  {draw_logic {{{A1 A2 B1} {n VSS n yb} {VDD - yb VDD}} {{yb} {VSS X} {VDD X}}} {{n n hi 0 2}} X} \
    dotaper_lsup_hv_1  {draw_lsup 1} \
    dotaper_lsup_hv_4  {draw_lsup 4} \
    dotaper_lsdn_hv_1  {draw_lsdn 1} \
    dotaper_lsdn_hv_4  {draw_lsdn 4} \
]
# xor2 / xnor2 (issue 14): nor2 (nand2) of A, B beside an a21oi (o21ai) of A, B and that net n;
# A's two gates share one poly bar across the island gap, B's two pads are joined in Metal2, Y's
# lone column reaches its other column by a lane over the diffusion
dict set cells dotaper_xor2_hv_1  {draw_logic {{{B A} {VSS n VSS} {VDD - n}} {{A B n} {Y - VSS Y} {p VDD p Y}}} {{p p lo 3 5} {Y n hi 3 6}} Y B}
dict set cells dotaper_xnor2_hv_1 {draw_logic {{{B A} {VSS - n} {VDD n VDD}} {{A B n} {q VSS q Y} {Y - VDD Y}}} {{q n hi 3 5} {Y p lo 3 6}} Y B}
# antenna diode (issue 14): N+ / substrate diode, pin A (LEF CLASS CORE ANTENNACELL)
dict set cells dotaper_antenna_hv {draw_antenna}
# clock buffers and inverters for CTS (issue 14): the buffer/inverter drawings with the nMOS
# narrowed so that tpLH ~ tpHL at FO4 (flow/clkbal.tcl; limit in cells/<cell>/<cell>.clk)
dict set cells dotaper_clkinv_hv_2 {draw_narrow 0.66 {draw_inv 2 inv}}
dict set cells dotaper_clkinv_hv_4 {draw_narrow 0.66 {draw_inv 4 inv}}
dict set cells dotaper_clkbuf_hv_2 {draw_narrow 0.8 {draw_stages {{1 0.45} {2 0.45}}}}
dict set cells dotaper_clkbuf_hv_4 {draw_narrow 0.8 {draw_stages {{1 0.45} {4 0.45}}}}
dict set cells dotaper_clkbuf_hv_8 {draw_narrow 0.8 {draw_stages {{2 0.45} {8 0.45}}}}
# drive x2 where synthesis uses them (issue 14): and2/or2 with a two-finger output inverter;
# a21oi/o21ai with every device doubled (A2's two gates joined in Metal2)
dict set cells dotaper_and2_hv_2  {draw_logic {{{A B nb nb} {nb - VSS X VSS} {VDD nb VDD X VDD}}} {} X}
dict set cells dotaper_or2_hv_2   {draw_logic {{{A B nb nb} {VSS nb VSS X VSS} {nb - VDD X VDD}}} {} X}
dict set cells dotaper_a21oi_hv_2 {draw_logic {{{B1 B1 A2 A1 A1 A2} {VSS Y VSS x Y x VSS} {p Y p VDD p VDD p}}} {{x n lo 3 5} {p p lo 2 6} {p p hi 0 2}} Y A2}
dict set cells dotaper_o21ai_hv_2 {draw_logic {{{B1 B1 A2 A1 A1 A2} {q Y q VSS q VSS q} {VDD Y VDD r Y r VDD}}} {{r p hi 3 5} {q n hi 2 6} {q n lo 0 2}} Y A2}

# sequential cells (issue 14): static gates composed by draw_seq, internal nets on Metal2/3.
# Gate helpers: a draw_logic call {spec lanes outs} with the cell's net names as pins.
proc g_inv {a y {n 1}} {
    set nn {}; set pn {}
    for {set i 0} {$i <= $n} {incr i} { lappend nn [expr {$i % 2 ? $y : "VSS"}]; lappend pn [expr {$i % 2 ? $y : "VDD"}] }
    return [list [list [list [lrepeat $n $a] $nn $pn]] {} $y]
}
# (both: the middle net m is an output of the gate too, routed to other gates)
proc g_buf {a m y {both 0}} { return [list [list [list [list $a $m] [list $m VSS $y] [list $m VDD $y]]] {} [expr {$both ? [list $m $y] : $y}]] }
proc g_nand2 {a b y} { return [list [list [list [list $a $b] [list VSS - $y] [list VDD $y VDD]]] {} $y] }
proc g_nand3 {a b c y} { return [list [list [list [list $a $b $c] [list VSS - - $y] [list VDD $y VDD $y]]] {} $y] }
proc g_and2 {a b m y} { return [list [list [list [list $a $b $m] [list $m - VSS $y] [list VDD $m VDD $y]]] {} $y] }
# positive-edge D flip-flop, active-low clear (six-NAND edge-triggered core; RESET_B buffered,
# CLK straight into the two clocked NAND3s: two stage delays less from CLK to Q, issue 14's Fmax):
# n1 = !(n4 n2), n2 = !(n1 CLK r), n3 = !(n2 CLK n4), n4 = !(n3 D r), q = !(n2 qn),
# qn = !(q n3 r); Q = !qn, Q_N = !q
proc seq_dfrbp {n} {
    list [g_nand3 n1 CLK r n2] [g_buf RESET_B rb r] [g_nand2 n4 n2 n1] \
        [g_nand3 n3 D r n4] [g_nand3 n2 CLK n4 n3] [g_nand3 q n3 r qn] [g_nand2 n2 qn q] \
        [g_inv qn Q $n] [g_inv q Q_N $n]
}
# with set as well (SET_B buffered, CLK straight in): n1 = !(n4 n2 s), q = !(n2 qn s)
proc seq_dfsrbp {n} {
    list [g_nand3 n1 CLK r n2] [g_buf RESET_B rb r] [g_buf SET_B sb s] [g_nand3 n4 n2 s n1] \
        [g_nand3 n3 D r n4] [g_nand3 n2 CLK n4 n3] [g_nand3 q n3 r qn] [g_nand3 n2 qn s q] \
        [g_inv qn Q $n] [g_inv q Q_N $n]
}
# transparent-high latch: D and GATE buffered (dn/dd, g), NAND set/reset into a NAND latch
proc seq_dlhq {} {
    list [g_buf D dn dd 1] [g_buf GATE gb g] [g_nand2 dd g sn] [g_nand2 dn g rn] \
        [g_nand2 sn qn q] [g_nand2 rn q qn] [g_inv qn Q]
}
# integrated clock gate: latch open while CLK is low (enable en = !ck, one inverter after
# ck so that ck has fallen before the latch opens), GCLK = ck & q
proc seq_dlclkp {} {
    list [g_buf GATE gn gd 1] [g_buf CLK cb ck] [g_inv ck en] [g_nand2 gd en sn] [g_nand2 gn en rn] \
        [g_nand2 sn qn q] [g_nand2 rn q qn] [g_and2 q ck gx GCLK]
}
dict set cells dotaper_dfrbp_hv_1  [list draw_seq [seq_dfrbp 1] {CLK D RESET_B} {Q Q_N}]
dict set cells dotaper_dfrbp_hv_2  [list draw_seq [seq_dfrbp 2] {CLK D RESET_B} {Q Q_N}]
dict set cells dotaper_dfsrbp_hv_1 [list draw_seq [seq_dfsrbp 1] {CLK D RESET_B SET_B} {Q Q_N}]
dict set cells dotaper_dlhq_hv_1   [list draw_seq [seq_dlhq] {D GATE} {Q}]
dict set cells dotaper_dlclkp_hv_1 [list draw_seq [seq_dlclkp] {CLK GATE} {GCLK}]

# --- tapered buffers and the delay family (issue 13) ------------------------------
# Buffers: the output stage has N fingers; the first stage is the fewest whole fingers
# whose step up to the output stage is at most the optimum taper of our own fitted stage
# model (picker/fit_typ.tcl, t = tau*(g + f) on the extracted dotaper_inv_hv_1): eq. (4)
# of ../shared/refs/000_ace8f31f0d59a62c.txt at fixed CL/Cin is least where ln f = 1 + g/f.
source $root/picker/fit_typ.tcl
proc taper_rho {g} {
    set r 3.0
    for {set i 0} {$i < 100} {incr i} { set r [expr {exp(1.0 + $g/$r)}] }
    return $r
}
set buf_rho [taper_rho $fit(g)]
proc buf_first {N} { return [expr {max(1, int(ceil($N/$::buf_rho - 1e-9)))}] }
foreach N {1 2 4 8 16} {
    dict set cells dotaper_buf_hv_$N [list draw_stages [list [list [buf_first $N] $::tpl::L] [list $N $::tpl::L]]]
}
# Delay family: a narrow minimum-length input inverter (input capacitance), N narrow
# long-channel inverters (the delay, one per stage), a narrow minimum-length restoring
# inverter when N is odd (polarity; it also sharpens the edge into the output stage) and a
# normal one-finger output inverter. Narrow = the smallest nMOS whose drain contact fits
# the template (Wn 0.40, as the picker's narrow fingers), Wp = 2 Wn.
set dly_w {0.40 0.80}
set dly_L 1.45   ;# long-channel stage length: delay per stage near the first release's
proc dly_narrow {L} { return [list 1 $L {*}$::dly_w] }
proc dly_chain {nlong L} {
    set s [list [dly_narrow $::tpl::L]]
    for {set i 0} {$i < $nlong} {incr i} { lappend s [dly_narrow $L] }
    if {$nlong % 2} { lappend s [dly_narrow $::tpl::L] }
    lappend s [list 1 $::tpl::L]
    return $s
}
foreach N {1 2 3 4} { dict set cells dotaper_dly_hv_$N [list draw_stages [dly_chain $N $dly_L]] }
# hold-fix gates of the 0.6 and 0.3 ns classes (typ, 8 fF): the 0.6 ns gate is dly_hv_1 with a
# shorter long stage; the 0.3 ns gate is two inverters, a narrow input inverter of L 0.8
# (the delay) and the output inverter (four minimum-length inverters are already 0.34-0.37 ns)
dict set cells dotaper_dlygate_hv_03 [list draw_stages [list [dly_narrow 0.8] [list 1 $::tpl::L]]]
dict set cells dotaper_dlygate_hv_06 [list draw_stages [dly_chain 1 1.2]]

# --- more combinational cells for synthesis (issue 14, second set) ------------------
# 4-input nand/nor (four-high series stack), and4/or4 (nand4/nor4 + output inverter on the same
# island: the stack is mirrored so that the inverter's source column is a rail)
dict set cells dotaper_nand4_hv_1  {draw_logic {{{A B C D} {VSS - - - Y} {VDD Y VDD Y VDD}}} {} Y}
dict set cells dotaper_nor4_hv_1   {draw_logic {{{A B C D} {VSS Y VSS Y VSS} {VDD - - - Y}}} {} Y}
dict set cells dotaper_and4_hv_1   {draw_logic {{{A B C D nb} {nb - - - VSS X} {VDD nb VDD nb VDD X}}} {} X}
dict set cells dotaper_or4_hv_1    {draw_logic {{{A B C D nb} {VSS nb VSS nb VSS X} {nb - - - VDD X}}} {} X}
# a22o: the a22oi drawing (internal yb) and an output inverter island; o22ai: the a22oi's dual
dict set cells dotaper_a22o_hv_1   {draw_logic {{{A1 A2 B1 B2} {VSS - yb - VSS} {p VDD p yb p}} {{yb} {VSS X} {VDD X}}} {{p p lo 0 2} {p p hi 2 4}} X}
dict set cells dotaper_o22ai_hv_1  {draw_logic {{{A1 A2 B1 B2} {n VSS n Y n} {VDD - Y - VDD}}} {{n n hi 0 2} {n n lo 2 4}} Y}
# a31oi / o31ai: the a21oi / o21ai drawings with a third stacked (parallel) input
dict set cells dotaper_a31oi_hv_1  {draw_logic {{{B1 A1 A2 A3} {VSS Y - - VSS} {Y p VDD p VDD}}} {{p p lo 1 3}} Y}
dict set cells dotaper_o31ai_hv_1  {draw_logic {{{B1 A1 A2 A3} {Y n VSS n VSS} {VDD Y - - VDD}}} {{n n hi 1 3}} Y}
# a211oi / o211ai: C1 and B1 parallel (series) beside the A1-A2 stack (pair)
dict set cells dotaper_a211oi_hv_1 {draw_logic {{{C1 B1 A1 A2} {VSS Y VSS - Y} {Y - p VDD p}}} {{p p lo 2 4}} Y}
dict set cells dotaper_o211ai_hv_1 {draw_logic {{{C1 B1 A1 A2} {Y - n VSS n} {VDD Y VDD - Y}}} {{n n hi 2 4}} Y}
# nand2/nor2 x4: the x2 drawings with four fingers per input (A's four gates on one poly bar)
dict set cells dotaper_nand2_hv_4  {draw_logic {{{A A A A B B B B} {x VSS x VSS x Y x Y x} {VDD Y VDD Y VDD Y VDD Y VDD}}} {{x n hi 0 4} {x n lo 4 8}} Y}
dict set cells dotaper_nor2_hv_4   {draw_logic {{{A A A A B B B B} {VSS Y VSS Y VSS Y VSS Y VSS} {x VDD x VDD x Y x Y x}}} {{x p lo 0 4} {x p hi 4 8}} Y}
# mux2 x2: the mux2 drawing with a two-finger output inverter
dict set cells dotaper_mux2_hv_2   {draw_mux2 2}
