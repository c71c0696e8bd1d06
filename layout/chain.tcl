# Lay out a buffer chain from library cells in one row: each stage is the given
# number of dotaper_inv_hv fingers, built from x16/x8/x4/x2/x1 cells abutted, a tap
# cell whenever the tapless run would pass the template's tap interval, and Metal2
# routing on the pin tracks: every stage's input net on y = pc_y (A pads), its
# output net on y = ybus_y (Y pins), with a jog at each stage boundary.
# env: NAME, FINGERS ("2 7 28"), OUTDIR, ROOT. Run: magic -dnull -noconsole -rcfile $RC layout/chain.tcl
set root $env(ROOT)
source $root/tech/template.tcl
proc f {v} { return [format %.3f $v] }
proc R {type x0 y0 x1 y1} { box [f $x0]um [f $y0]um [f $x1]um [f $y1]um; paint $type }
proc lefinfo {cell} {
    set fd [open $::root/build/cells/$cell/cell.lef]; set t [read $fd]; close $fd
    regexp {SIZE ([0-9.]+) BY} $t -> w
    set pins {}
    foreach p {A Y} {
        if {[regexp "PIN $p\\n.*?RECT (\[-0-9. \]+) ;" $t -> r]} { dict set pins $p $r }
    }
    return [list $w $pins]
}
set name $env(NAME); set fingers $env(FINGERS); set out $env(OUTDIR)
set tap dotaper_tap_hv
set sizes {16 8 4 2 1}
foreach c [concat $tap [lmap s $sizes {string cat dotaper_inv_hv_ $s}]] {
    addpath $root/cells/$c
    set info($c) [lefinfo $c]
}
load $name -silent
set x 0.0; set run 0.0; set pl {}
proc place {cell} {
    upvar x x pl pl
    box [f $x]um 0um [f $x]um 0um
    getcell $cell child 0 0
    lappend pl [list $cell $x]
    set x [expr {$x + [lindex $::info($cell) 0]}]
}
place $tap
set stagecells {}
set k 0
foreach s $fingers {
    set rem $s; set mine {}
    foreach u $sizes {
        while {$rem >= $u} {
            set c dotaper_inv_hv_$u
            set w [lindex $info($c) 0]
            if {$run + $w > $::tpl::tap_max} { place $tap; set run 0.0 }
            lappend mine [list $c $x]
            place $c; set run [expr {$run + $w}]
            set rem [expr {$rem - $u}]
        }
    }
    lappend stagecells $mine
    incr k
}
place $tap
set W $x
# vias and Metal2 routing
set sw $::tpl::site_w; set xo $::tpl::m2_xoff
set yA $::tpl::pc_y; set yY $::tpl::ybus_y
set hv 0.095; set m2h 0.10
proc via {xc yc} {
    R m2c [expr {$xc-$::hv}] [expr {$yc-$::hv}] [expr {$xc+$::hv}] [expr {$yc+$::hv}]
}
set avias {}; set yvias {}
foreach st $stagecells {
    set av {}; set yv {}
    foreach cx $st {
        lassign $cx c x0
        lassign [dict get [lindex $info($c) 1] A] a0 - a1 -
        set t [expr {$x0 + ($a0+$a1)/2.0}]
        via $t $yA; lappend av $t
        lassign [dict get [lindex $info($c) 1] Y] b0 - b1 -
        # every vertical track on the output pin with 0.05 Metal1 end enclosure
        for {set t [expr {$xo + $sw*ceil(($x0+$b0+0.145-$xo)/$sw)}]} {$t <= $x0+$b1-0.145+1e-6} {set t [expr {$t+$sw}]} {
            via $t $yY; lappend yv $t
        }
        if {![llength $yv]} { error "no Via1 site on the Y pin of $c" }
    }
    lappend avias $av; lappend yvias $yv
}
set N [llength $stagecells]
# boundary x between stage k-1 and k: left edge of stage k's first cell
for {set k 0} {$k <= $N} {incr k} {
    if {$k == 0} {
        # chain input: from the left tap to stage 0's A vias
        set xl [expr {$sw/2}]; set xr [expr {[lindex $avias 0 end]+0.145}]
        R metal2 $xl [expr {$yA-$m2h}] $xr [expr {$yA+$m2h}]
        box [f $xl]um [f [expr {$yA-$m2h}]]um [f [expr {$xl+0.4}]]um [f [expr {$yA+$m2h}]]um
        label IN c metal2; port make 1; port class input
        continue
    }
    set yl [expr {[lindex $yvias $k-1 0]-0.145}]
    if {$k == $N} {
        set xr [expr {$W - $sw/2}]
        R metal2 $yl [expr {$yY-$m2h}] $xr [expr {$yY+$m2h}]
        box [f [expr {$xr-0.4}]]um [f [expr {$yY-$m2h}]]um [f $xr]um [f [expr {$yY+$m2h}]]um
        label OUT c metal2; port make 2; port class output
        continue
    }
    set xb [lindex $stagecells $k 0 1]
    R metal2 $yl [expr {$yY-$m2h}] [expr {$xb+$m2h}] [expr {$yY+$m2h}]
    R metal2 [expr {$xb-$m2h}] [expr {$yA-$m2h}] [expr {$xb+$m2h}] [expr {$yY+$m2h}]
    R metal2 [expr {$xb-$m2h}] [expr {$yA-$m2h}] [expr {[lindex $avias $k end]+0.145}] [expr {$yA+$m2h}]
}
# supply ports on the rails
set rw [expr {$::tpl::rail_w/2}]
R metal1 0 [expr {$::tpl::H-$rw}] $W [expr {$::tpl::H+$rw}]
box 0um [f [expr {$::tpl::H-$rw}]]um [f $W]um [f [expr {$::tpl::H+$rw}]]um
label VDD c metal1; port make 3; port class inout; port use power
R metal1 0 -$rw $W $rw
box 0um [f -$rw]um [f $W]um [f $rw]um
label VSS c metal1; port make 4; port class inout; port use ground
# sub-cell paths are written relative to the current directory: make it the .mag own
cd $out
save $name.mag
puts "chain $name: [llength $pl] cells, width [f $W] um"
quit -noprompt
