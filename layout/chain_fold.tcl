# Folded buffer chain (sourced by layout/chain.tcl when env FOLD > 0), as a designer folds a
# long chain: stage k is column k; its cells are cut into slices of at most FOLD um, one
# slice per row, rows stacked with odd rows flipped (rails shared). Every slice starts and
# ends with a tap cell (taps inside at the template interval); all slices of a column start
# at the same x; a slice narrower than its column is padded with fill cells; the upper rows
# of the small first columns stay empty (rails only). Each row is routed like
# the one-row chain (Metal2 on the pin tracks, a jog at each stage boundary); the rows of a
# net are joined by a vertical Metal3 strap on its input track, the OUT rows by a strap at
# the right end, and the VDD and VSS rails by two Metal3 straps in a fill margin at the left.
set FW $env(FOLD)
set H $::tpl::H
set fills {4 2 1}
foreach s $fills { set c dotaper_fill_hv_$s; addpath $root/cells/$c; set info($c) [lefinfo $c] }
proc cw {c} { return [lindex $::info($c) 0] }
set tapw [cw $tap]
# cells of each stage (no taps)
set N [llength $fingers]
set cols {}
for {set k 0} {$k < $N} {incr k} {
    set spec [lindex $fingers $k]
    set rem [expr {$k == 0 && $fj ? $fn : int(round($spec))}]
    set list {}
    foreach u $sizes { while {$rem >= $u} { lappend list dotaper_inv_hv_$u; set rem [expr {$rem-$u}] } }
    if {$k == 0 && $fj} { lappend list {*}[lrepeat $fj $fcell] }
    # slices: tap, cells (a tap whenever the tapless run would pass tap_max), tap
    set sl {}; set cur [list $tap]; set w $tapw; set run 0.0
    foreach c $list {
        if {$w + [cw $c] + $tapw > $FW && [llength $cur] > 1} {
            lappend cur $tap; lappend sl $cur; set cur [list $tap]; set w $tapw; set run 0.0
        }
        if {$run + [cw $c] > $::tpl::tap_max} { lappend cur $tap; set w [expr {$w+$tapw}]; set run 0.0 }
        lappend cur $c; set w [expr {$w+[cw $c]}]; set run [expr {$run+[cw $c]}]
    }
    lappend cur $tap; lappend sl $cur
    lappend cols $sl
}
# column widths and origins; a fill margin at the left holds the rail straps
set margin [cw dotaper_fill_hv_4]
set X {}; set x0 $margin; set R 0
foreach sl $cols {
    lappend X $x0
    set cwid 0.0
    foreach s $sl { set t 0.0; foreach c $s { set t [expr {$t+[cw $c]}] }; set cwid [expr {max($cwid,$t)}] }
    set x0 [expr {$x0+$cwid}]
    set R [expr {max($R, [llength $sl])}]
}
set W $x0
for {set k 1} {$k < $N} {incr k} {
    if {[llength [lindex $cols $k]] < [llength [lindex $cols [expr {$k-1}]]]} { error "fold: stage $k has fewer rows than stage [expr {$k-1}]" }
}
proc rowy {r y} { return [expr {$r % 2 ? ($r+1)*$::H - $y : $r*$::H + $y}] }
load $name -silent
set ncell 0
proc putcell {c x r} {
    if {$r % 2} {
        box [f $x]um [f [expr {($r+1)*$::H}]]um [f $x]um [f [expr {($r+1)*$::H}]]um
        getcell $c v child 0 0
    } else {
        box [f $x]um [f [expr {$r*$::H}]]um [f $x]um [f [expr {$r*$::H}]]um
        getcell $c child 0 0
    }
    incr ::ncell
}
proc fillto {x xe r} {
    foreach s $::fills {
        set c dotaper_fill_hv_$s; set w [cw $c]
        while {$x + $w <= $xe + 1e-6} { putcell $c $x $r; set x [expr {$x+$w}] }
    }
    if {abs($x-$xe) > 1e-6} { error "fold: gap of [expr {$xe-$x}] um is not whole sites" }
}
# place; slot(k,r) = list of {cell x} of the inverters of column k in row r
for {set r 0} {$r < $R} {incr r} {
    if {$r == 0} { fillto 0.0 $margin $r }
    for {set k 0} {$k < $N} {incr k} {
        set xk [lindex $X $k]; set xe [expr {$k+1 < $N ? [lindex $X [expr {$k+1}]] : $W}]
        set sl [lindex $cols $k]
        set x $xk
        if {$r < [llength $sl]} {
            set mine {}
            foreach c [lindex $sl $r] {
                putcell $c $x $r
                if {$c ne $tap} { lappend mine [list $c $x] }
                set x [expr {$x+[cw $c]}]
            }
            set slot($k,$r) $mine
            fillto $x $xe $r
        }
    }
}
# routing
set sw $::tpl::site_w; set xo $::tpl::m2_xoff
# Via1/Via2 (m2c/m3c) 0.20 um squares: the kit's GDS writer shrinks a contact area by its
# border to the 0.19 um cut and writes no cut for a smaller area (0.19 gave an open chain GDS).
# DAMAGE_VIA_HALF overrides the half size for tests/damage_via.sh only.
set hv [expr {[info exists ::env(DAMAGE_VIA_HALF)] ? $::env(DAMAGE_VIA_HALF) : 0.10}]; set m2h 0.10
proc via {type xc yc} { R $type [expr {$xc-$::hv}] [expr {$yc-$::hv}] [expr {$xc+$::hv}] [expr {$yc+$::hv}] }
proc hseg {layer xa xb y} { R $layer $xa [expr {$y-$::m2h}] $xb [expr {$y+$::m2h}] }
proc vias {cells r} {
    # A via x list and Y via x list of a slice, Via1 painted
    set av {}; set yv {}
    set yA [rowy $r $::tpl::pc_y]; set yY [rowy $r $::tpl::ybus_y]
    foreach cx $cells {
        lassign $cx c x0
        lassign [dict get [lindex $::info($c) 1] A] a0 - a1 -
        set t [expr {$x0 + ($a0+$a1)/2.0}]; via m2c $t $yA; lappend av $t
        lassign [dict get [lindex $::info($c) 1] Y] b0 - b1 -
        set n0 [llength $yv]
        for {set t [expr {$::xo + $::sw*ceil(($x0+$b0+0.145-$::xo)/$::sw)}]} {$t <= $x0+$b1-0.145+1e-6} {set t [expr {$t+$::sw}]} {
            via m2c $t $yY; lappend yv $t
        }
        if {[llength $yv] == $n0} { set t [expr {$x0 + ($b0+$b1)/2.0}]; via m2c $t $yY; lappend yv $t }
    }
    return [list $av $yv]
}
for {set k 0} {$k < $N} {incr k} {
    for {set r 0} {$r < [llength [lindex $cols $k]]} {incr r} { set vv($k,$r) [vias $slot($k,$r) $r] }
}
set xr [expr {$W - $sw/2}]
# net n = input of column n (n = 0: IN); net N = OUT
for {set n 0} {$n <= $N} {incr n} {
    set rows {}
    for {set r 0} {$r < $R} {incr r} {
        set hasd [expr {$n > 0 && [info exists vv([expr {$n-1}],$r)]}]
        set hasl [expr {$n < $N && [info exists vv($n,$r)]}]
        if {!$hasd && !$hasl} continue
        lappend rows $r
        set yA [rowy $r $::tpl::pc_y]; set yY [rowy $r $::tpl::ybus_y]
        if {$hasl} {
            set xb [expr {[lindex $X $n] + $tapw}]
            set av [lindex $vv($n,$r) 0]
            set xa [expr {$n == 0 && $r == 0 ? $sw/2 : $xb-$m2h}]
            hseg metal2 $xa [expr {[lindex $av end]+0.145}] $yA
        }
        if {$hasd} {
            set yv [lindex $vv([expr {$n-1}],$r) 1]
            set xe [expr {$hasl ? $xb+$m2h : ($n == $N ? $xr : [lindex $yv end]+0.145)}]
            hseg metal2 [expr {[lindex $yv 0]-0.145}] $xe $yY
            if {$hasl} { R metal2 [expr {$xb-$m2h}] [expr {min($yA,$yY)-$m2h}] [expr {$xb+$m2h}] [expr {max($yA,$yY)+$m2h}] }
        }
    }
    if {[llength $rows] > 1} {
        # vertical Metal3 strap joining the rows: input track, or the right end for OUT
        if {$n < $N} { set xs [expr {[lindex $X $n] + $tapw + 0.15}]; set tr $::tpl::pc_y } else { set xs [expr {$xr - 0.25}]; set tr $::tpl::ybus_y }
        set ys [lmap r $rows {rowy $r $tr}]
        foreach y $ys { via m3c $xs $y }
        set ylo [tcl::mathfunc::min {*}$ys]; set yhi [tcl::mathfunc::max {*}$ys]
        R metal3 [expr {$xs-0.10}] [expr {$ylo-0.145}] [expr {$xs+0.10}] [expr {$yhi+0.145}]
    }
    if {$n == 0} {
        set xl [expr {$sw/2}]; set y [rowy 0 $::tpl::pc_y]
        box [f $xl]um [f [expr {$y-$m2h}]]um [f [expr {$xl+0.4}]]um [f [expr {$y+$m2h}]]um
        label IN c metal2; port make 1; port class input
    }
    if {$n == $N} {
        set y [rowy 0 $::tpl::ybus_y]
        box [f [expr {$xr-0.4}]]um [f [expr {$y-$m2h}]]um [f $xr]um [f [expr {$y+$m2h}]]um
        label OUT c metal2; port make 2; port class output
    }
}
# rails: full width at every row boundary (VSS at even multiples of H, VDD at odd)
set rw [expr {$::tpl::rail_w/2}]
for {set i 0} {$i <= $R} {incr i} { R metal1 0 [expr {$i*$H-$rw}] $W [expr {$i*$H+$rw}] }
if {$R > 1} {
    foreach {net xs par} [list VSS 0.48 0 VDD 1.44 1] {
        set ys {}
        for {set i 0} {$i <= $R} {incr i} { if {$i % 2 == $par} { lappend ys [expr {$i*$H}] } }
        # one rail of this net: nothing to join
        if {[llength $ys] < 2} continue
        foreach y $ys {
            via m2c $xs $y; R metal2 [expr {$xs-0.30}] [expr {$y-0.145}] [expr {$xs+0.30}] [expr {$y+0.145}]; via m3c $xs $y
        }
        R metal3 [expr {$xs-0.10}] [expr {[lindex $ys 0]-0.145}] [expr {$xs+0.10}] [expr {[lindex $ys end]+0.145}]
    }
}
box 0um [f [expr {$H-$rw}]]um [f $W]um [f [expr {$H+$rw}]]um
label VDD c metal1; port make 3; port class inout; port use power
box 0um [f -$rw]um [f $W]um [f $rw]um
label VSS c metal1; port make 4; port class inout; port use ground
cd $out
save $name.mag
puts "chain $name: $ncell cells, $R rows, width [f $W] um, area [f [expr {$W*$R*$H}]] um2"
