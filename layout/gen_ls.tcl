# Level shifters (issue 15), sourced by layout/gen.tcl. Thick oxide only; no second NWell:
# the VDDL net touches only an nMOS gate (lsup) or an nMOS drain (lsdn).
#
# VDDL: a full-height Metal2 strap on the cell's Metal2 track 1 (x = m2_xoff + site_w from the
# cell origin), the same in every level shifter: a row of them is fed by one horizontal Metal3
# strap over their straps (Via2 on each), or a column of them by one vertical Metal2 strap.
proc ls_strap_x {} { return [expr {$::tpl::m2_xoff + $::tpl::site_w}] }
# the strap ends 0.105 (half of M2.b 0.21) inside the cell's top and bottom edges: the straps of
# cells in neighbouring rows, mirrored or not, keep Metal2 spacing (kit DRC of the abutment array)
proc ls_strap_y0 {} { return 0.105 }
proc ls_strap_y1 {} { return [expr {$::tpl::H - 0.105}] }

# One diffusion island of a level shifter. row n: full-height nMOS (template active); row p:
# pMOS of width w at the top of the p row (a narrow weak device), gate contacts below it.
# gates: gate net per finger; nets: net per contact column (VSS/VDD join the rails); L: gate
# length; padat: gate indices that carry the pad of their (neighbouring, same net) group;
# bus: nets whose n columns rise to the output bus track. Returns a dict:
#   cols {x net ..} (column centre), pads {net {x0 y0 x1 y1} ..}, x1 (island right end).
proc ls_island {row x0 w L gates nets padat {bus {}}} {
    lv
    set cnt $::tpl::cnt; set ca $::tpl::cnt_act; set pitch [expr {$cnt + 2*$::tpl::cnt_gate + $L}]
    set n [llength $gates]
    set x1 [expr {$x0 + 2*$ca + $cnt + $n*$pitch}]
    if {$row eq "n"} { set d0 $y(nd0); set d1 [expr {$y(nd0)+$w}]; R hvndiff $x0 $d0 $x1 $d1 } \
    else { set d1 $y(pd1); set d0 [expr {$y(pd1)-$w}]; R hvpdiff $x0 $d0 $x1 $d1 }
    set res [dict create cols {} pads {} x1 $x1]
    for {set k 0} {$k <= $n} {incr k} {
        set cx [expr {$x0 + $ca + $k*$pitch}]; set net [lindex $nets $k]
        dict lappend res cols [expr {$cx + $cnt/2.0}] $net
        if {$row eq "n"} {
            if {$net eq "VSS"} { ncont $cx $y(nsc0) [expr {min($y(ndc1), $d1-$ca)}]; m1col $cx 0 $y(nsm1) } \
            else {
                ncont $cx $y(ndc0) [expr {min($y(ndc1), $d1-$ca)}]
                m1col $cx $y(ndm0) [expr {$net in $bus ? $y(bus1) : $y(nsm1)}]
            }
        } else {
            set c0 [expr {$d0 + $ca}]
            if {$net eq "VDD"} { pcont $cx $c0 $y(psc1); m1col $cx [expr {$c0-0.05}] $::tpl::H } \
            else { pcont $cx $c0 $y(pdc1); m1col $cx [expr {$c0-0.05}] $y(pdm1) }
        }
    }
    # gates; pads of the n row on the template pad track, of the p row 0.40 below the active
    set yc [expr {$row eq "n" ? $::tpl::pad_yc : $d0 - 0.40}]
    for {set k 0} {$k < $n} {incr k} {
        set gx [expr {$x0 + $ca + $k*$pitch + $cnt + $::tpl::cnt_gate}]
        if {$row eq "n"} { R poly $gx $y(po0) [expr {$gx+$L}] [expr {$yc+0.15}] } \
        else { R poly $gx [expr {$yc-0.15}] [expr {$gx+$L}] $y(po1) }
        # neighbouring gates of one net: a poly bar at the pad height
        if {$k > 0 && [lindex $gates $k] eq [lindex $gates [expr {$k-1}]]} {
            R poly [expr {$gx-$pitch}] [expr {$yc-0.15}] [expr {$gx+$L}] [expr {$yc+0.15}]
        }
        if {$k in $padat} {
            set xc [expr {$gx + $L/2.0}]
            polycont $xc $yc
            set r [list [expr {$xc-0.15}] [expr {$yc-0.15}] [expr {$xc+0.15}] [expr {$yc+0.15}]]
            R metal1 {*}$r
            dict lappend res pads [lindex $gates $k] $r
        }
    }
    return $res
}

# Via1 + Metal2 stub + Via2 from every point of a net to the net's Metal3 track.
# pts: dict net -> list of {x y} (Via1 centres; a 0.30 Metal1 landing is painted);
# tracks: dict net -> Metal3 track y; strap: {net x}: that net's Metal2 strap (full height)
# takes its Via2 directly. Fails (error) when stubs of two nets come closer than M2.b.
proc ls_route {name pts tracks strap} {
    set hv 0.10; set e 0.145; set hw 0.10
    set stubs {}
    dict for {net ps} $pts {
        set t [dict get $tracks $net]
        foreach p $ps {
            lassign $p vx vy
            lassign [stubspan $vy $t $e] lo hi
            lappend stubs [list $net $vx $lo $hi $vy]
        }
    }
    lassign $strap snet sx
    lappend stubs [list $snet $sx [ls_strap_y0] [ls_strap_y1] {}]
    foreach s $stubs {
        lassign $s net x lo hi
        foreach s2 $stubs {
            lassign $s2 n2 x2 lo2 hi2
            if {$n2 eq $net} continue
            if {abs($x2-$x) < 2*$hw+0.21 && !($hi2 < $lo-0.21 || $lo2 > $hi+0.21)} {
                error "$name: Metal2 of $net and $n2 too close at x=$x / $x2"
            }
        }
    }
    foreach s $stubs {
        lassign $s net vx lo hi vy
        if {$vy eq ""} continue
        R metal1 [expr {$vx-0.15}] [expr {$vy-0.15}] [expr {$vx+0.15}] [expr {$vy+0.15}]
        R m2c [expr {$vx-$hv}] [expr {$vy-$hv}] [expr {$vx+$hv}] [expr {$vy+$hv}]
        R metal2 [expr {$vx-$hw}] $lo [expr {$vx+$hw}] $hi
        set t [dict get $tracks $net]
        R m3c [expr {$vx-$hv}] [expr {$t-$hv}] [expr {$vx+$hv}] [expr {$t+$hv}]
    }
    dict for {net t} $tracks {
        set xs [lmap s [lsearch -all -inline -index 0 $stubs $net] { lindex $s 1 }]
        set m0 [expr {[tcl::mathfunc::min {*}$xs]-$e}]; set m1 [expr {[tcl::mathfunc::max {*}$xs]+$e}]
        if {$m1-$m0 < 0.8} { set c [expr {($m0+$m1)/2}]; set m0 [expr {$c-0.4}]; set m1 [expr {$c+0.4}] }
        R metal3 $m0 [expr {$t-$hw}] $m1 [expr {$t+$hw}]
        if {$net eq $snet} { R m3c [expr {$sx-$hv}] [expr {$t-$hv}] [expr {$sx+$hv}] [expr {$t+$hv}] }
    }
    R metal2 [expr {$sx-$hw}] [ls_strap_y0] [expr {$sx+$hw}] [ls_strap_y1]
}

# Via point of an embedded inverter's output strip: on the bus track
proc ls_strip_pt {r} { lassign $r x0 y0 x1 y1; return [list [expr {($x0+$x1)/2.0}] $::tpl::ybus_y] }
proc ls_rect_c {r} { lassign $r x0 y0 x1 y1; return [list [expr {($x0+$x1)/2.0}] [expr {($y0+$y1)/2.0}]] }

# --- level shifter up: A (VDDL domain, 1.2 V) -> Y (VDD, 3.3 V), Y = A ------------------
# Cross-coupled pMOS latch with a single-ended input: MN1 (gate A) pulls X low when A is
# high; MN2 (gate VDDL, source A) pulls XB low when A is low (its gate-source voltage is then
# VDDL; with A high it has none and is off). MP1 (gate XB) pulls X up, MP2 (gate X) pulls XB
# up: narrow, long pMOS the 1.2 V-driven nMOS overpower at every corner (MP1 stronger than
# MP2: it sets the Y-falling delay). MN5 (gate X) holds XB low while X is high: with VDDL off
# (both input nMOS off) the latch is then a full-rail half latch that only the X-high state
# satisfies, so the cell powers up and stays at Y = 0 without a floating latch node (without
# MN5 the low node floated to 2 V at mos_fs 125 C and the output inverter drew 150 uA).
# Output inverter X -> Y.
# n row: [MN2 XB|VDDL|A|VDDL|XB] [MN1 VSS|A|X|A|VSS|A|X|A|VSS MN5 X|XB]; p row above them: the
# narrow island [MP1 X|XB|VDD|X|XB MP2]; then the output inverter (draw_inv, nf fingers).
proc draw_lsup {name nf} {
    # both devices keep L = 0.45 (the pull-downs are ratioed against the weak pMOS pair)
    set ::lp_narrow 0
    lv
    set sx [ls_strap_x]
    set pn {}; set pts {}
    # MN2: first column 0.42 clear of the strap (M2 spacing of the XB stub)
    set x0 [expr {$sx + 0.52 - $::tpl::cnt_act - $::tpl::cnt/2.0}]
    set L $::tpl::L
    set n2 [ls_island n $x0 $::tpl::Wn $L {VDDL VDDL} {XB A XB} {0}]
    set n1x0 [expr {[dict get $n2 x1] + 0.21}]
    set n1 [ls_island n $n1x0 $::tpl::Wn $L {A A A A X} {VSS X VSS X VSS XB} {1 4}]
    # p island: MP1 W 0.6 L 1.0, MP2 W 0.6 L 2.0; shifted right until its XB stubs (MP1 gate,
    # MP2 drain) keep Metal2 spacing from MN1's X stubs
    set xn {}
    foreach {x net} [dict get $n1 cols] { if {$net eq "X"} { lappend xn $x } }
    lappend xn [lindex [ls_rect_c [lindex [dict get $n1 pads] 3]] 0]
    set cg $::tpl::cnt_gate; set ca $::tpl::cnt_act; set cnt $::tpl::cnt
    for {set dx 0.0} {$dx < 4.0} {set dx [expr {$dx + 0.01}]} {
        set c0 [expr {$x0 + $dx + $ca + $cnt/2.0}]
        set g1 [expr {$c0 + $cnt/2.0 + $cg + $::lsp(lp1)/2.0}]
        set c2 [expr {$c0 + 2*($cnt + 2*$cg) + $::lsp(lp1) + $::lsp(lp2)}]
        set ok 1
        foreach a [list $g1 $c2] { foreach b $xn { if {abs($a-$b) < 0.42} { set ok 0 } } }
        if {$ok} break
    }
    set ::lsp(dx) $dx
    set p1 [ls_island p [expr {$x0 + $::lsp(dx)}] $::lsp(wp) $::lsp(lp1) {XB} {X VDD} {0}]
    set p2 [ls_island p [expr {[dict get $p1 x1] - 2*$::tpl::cnt_act - $::tpl::cnt}] $::lsp(wp) $::lsp(lp2) {X} {VDD XB} {0}]
    set xe [dict get $n1 x1]
    set xe [expr {max($xe, [dict get $p2 x1])}]
    # output inverter, embedded right of the core
    set ::embed 1
    set ::ox [snap_up [expr {$xe + 0.21 - $::tpl::diff_margin}]]
    set ::epins {}
    draw_inv ${name}_o $nf inv
    set ipins $::epins; set W [expr {$::ox + $::ew}]
    set ::embed 0; set ::ox 0.0
    frame $name $W CORE
    # VDDL: MN2's gate pad joined in Metal1 to a landing on the strap
    set vp [lindex [dict get $n2 pads] 1]
    R metal1 [expr {$sx-0.15}] [lindex $vp 1] [lindex $vp 2] [lindex $vp 3]
    R m2c [expr {$sx-0.10}] [expr {$::tpl::pad_yc-0.10}] [expr {$sx+0.10}] [expr {$::tpl::pad_yc+0.10}]
    # A: MN2's source column rises to the pad track, a Metal1 bar to MN1's pad
    set ca [lindex [dict get $n2 cols] 2]
    set ap [lindex [dict get $n1 pads] 1]
    m1col [expr {$ca-$::tpl::cnt/2.0}] $y(ndm0) [lindex $ap 3]
    R metal1 [expr {$ca-$::tpl::cnt/2.0}] [lindex $ap 1] [lindex $ap 2] [lindex $ap 3]
    # X and XB through Metal2 stubs and Metal3 tracks
    set ym [expr {($y(ndm0)+$y(nsm1))/2.0}]
    set yp [expr {($y(pdm1) + $y(pd1)-$::lsp(wp)+$::tpl::cnt_act-0.05)/2.0}]
    foreach {x net} [dict get $n2 cols] { if {$net eq "XB"} { dict lappend pts XB [list $x $ym] } }
    foreach {x net} [dict get $n1 cols] { if {$net in {X XB}} { dict lappend pts $net [list $x $ym] } }
    dict lappend pts X [ls_rect_c [lindex [dict get $n1 pads] 3]]
    dict lappend pts X [list [lindex [dict get $p1 cols] 0] $yp]
    dict lappend pts XB [list [lindex [dict get $p2 cols] 2] $yp]
    dict lappend pts XB [ls_rect_c [lindex [dict get $p1 pads] 1]]
    dict lappend pts X [ls_rect_c [lindex [dict get $p2 pads] 1]]
    dict lappend pts X [ls_rect_c [dict get $ipins A]]
    ls_route $name $pts {XB 2.52 X 3.36} [list VDDL $sx]
    pin A {*}$ap 1 input signal
    pin Y {*}[dict get $ipins Y] 2 output signal
    ls_vddl_pin $sx 3
    rail_pins $W 4 5
}
set ::lsp(wp) 0.60; set ::lsp(lp1) 1.0; set ::lsp(lp2) 2.0; set ::lsp(dx) 0.0

proc ls_vddl_pin {sx idx} {
    box [f [expr {$sx-0.10}]]um [f [ls_strap_y0]]um [f [expr {$sx+0.10}]]um [f [ls_strap_y1]]um
    label VDDL c metal2
    port make $idx; port class inout; port use power
}

# --- level shifter down: A (VDD, 3.3 V) -> Y (VDDL domain, 1.2 V), Y = A ----------------
# Two VDD inverters give AB = !A and AA = A at full 3.3 V swing; an all-nMOS output stage
# drives Y: MN3 (gate AB) pulls Y to VSS, MN4 (gate AA, drain VDDL) pulls Y up to VDDL (its
# gate is 3.0 V or more, VDDL + Vth below it, so Y reaches VDDL). No pMOS in the VDDL domain,
# so no second NWell; with VDDL off Y sits at 0 V. n island (nf fingers each):
# [Y|AB|VSS|AB|Y .. |AA|VDDL|AA|Y ..], Y columns joined on the output bus track.
proc draw_lsdn {name nf} {
    # both devices keep L = 0.45 (the pull-downs are ratioed against the weak pMOS pair)
    set ::lp_narrow 0
    lv
    set sx [ls_strap_x]
    # the first inverter starts one site in: drawn at x = 0 its input pad (A) lay under the VDDL
    # strap (Metal2 track 1), where no Via1 can reach it (OpenROAD: no access point for A)
    set ::embed 1; set ::ox $::tpl::site_w; set ::epins {}
    draw_inv ${name}_i1 1 inv
    set i1 $::epins; set x [expr {$::ox + $::ew}]
    set ::ox $x; set ::epins {}
    draw_inv ${name}_i2 1 inv
    set i2 $::epins; set x [expr {$x + $::ew}]
    set ::embed 0; set ::ox 0.0
    # output island: MN3 fingers (gate AB) then MN4 fingers (gate AA)
    # (one finger each: VSS|AB|Y|AA|VDDL; even fingers: Y|AB|VSS|AB|Y ..|AA|VDDL|AA|Y ..)
    if {$nf == 1} { set gates {AB AA}; set nets {VSS Y VDDL} } else {
        set gates [concat [lrepeat $nf AB] [lrepeat $nf AA]]; set nets {Y}
        for {set k 1} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? "VSS" : "Y"}] }
        for {set k 1} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? "VDDL" : "Y"}] }
    }
    # pads: one per bar, on its first gate (0.185 clear of the Y column beside it)
    set padat [list 0 $nf]
    # (0.10 more: the output bus ends M1.b clear of the second inverter's output strip)
    set x0 [expr {$x - $::tpl::diff_margin + 0.31}]
    set o [ls_island n $x0 $::tpl::Wn $::tpl::L $gates $nets $padat {Y}]
    set W [snap_up [expr {[dict get $o x1] + $::tpl::diff_margin}]]
    frame $name $W CORE
    set ys {}
    foreach {cx net} [dict get $o cols] { if {$net eq "Y"} { lappend ys $cx } }
    set bx0 [expr {[tcl::mathfunc::min {*}$ys] - $::tpl::cnt/2 - 0.07}]; set bx1 [expr {[tcl::mathfunc::max {*}$ys] + $::tpl::cnt/2 + 0.07}]
    R metal1 $bx0 $y(bus0) $bx1 $y(bus1)
    set ym [expr {($y(ndm0)+$y(nsm1))/2.0}]
    set pts {}
    dict lappend pts AB [ls_strip_pt [dict get $i1 Y]] [ls_rect_c [dict get $i2 A]] [ls_rect_c [lindex [dict get $o pads] 1]]
    dict lappend pts AA [ls_strip_pt [dict get $i2 Y]] [ls_rect_c [lindex [dict get $o pads] 3]]
    foreach {cx net} [dict get $o cols] { if {$net eq "VDDL"} { dict lappend pts VDDL [list $cx $ym] } }
    ls_route $name $pts {AB 2.52 AA 2.94 VDDL 0.42} [list VDDL $sx]
    pin A {*}[dict get $i1 A] 1 input signal
    pin Y $bx0 $y(bus0) $bx1 $y(bus1) 2 output signal
    ls_vddl_pin $sx 3
    rail_pins $W 4 5
}
