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
]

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
