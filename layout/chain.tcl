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
# a first stage that is not whole fingers (picker: Cin honoured): n whole fingers and j
# narrower inverters drawn by the generator (layout/gen.tcl draw_inv, active edges moved).
# env FIRST = "n j wn wp" (picker/pick.tcl); without it a fractional first size means
# n whole fingers and one narrow finger (pick::split_first)
set first [lindex $fingers 0]
set fj 0
if {[info exists env(FIRST)] && $env(FIRST) ne ""} {
    lassign $env(FIRST) fn fj fwn fwp
} elseif {abs($first-round($first)) > 1e-6} {
    source $root/picker/pick.tcl
    lassign [pick::split_first $first] fn fwn fwp; set fj 1
}
if {$fj} {
    set fcell dotaper_invw_hv_[expr {int(round($fwn*100))}]
    set ::GEN_PROCS_ONLY 1; source $root/layout/gen.tcl
    set keep [list $::tpl::ndiff_y1 $::tpl::pdiff_y0]
    set ::tpl::ndiff_y1 [expr {$::tpl::ndiff_y0+$fwn}]; set ::tpl::pdiff_y0 [expr {$::tpl::pdiff_y1-$fwp}]
    load $fcell -silent
    draw_inv $fcell 1 inv
    lassign $keep ::tpl::ndiff_y1 ::tpl::pdiff_y0
    save $out/$fcell.mag
    addpath $out
    # same frame and pins as the one-finger library inverter
    set info($fcell) $info(dotaper_inv_hv_1)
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
# groups of abutted cells: {cells innet outnet}; nets are numbered, 0 = IN, -1 = OUT
proc addcells {spec} {
    # spec: finger count -> library inverters, or a cell name
    upvar x x run run pl pl
    set mine {}
    if {$spec eq "FIRST"} {
        set rem $::fn; set list {}
        foreach u $::sizes { while {$rem >= $u} { lappend list dotaper_inv_hv_$u; set rem [expr {$rem-$u}] } }
        lappend list {*}[lrepeat $::fj $::fcell]
    } elseif {[string is integer $spec]} {
        set rem $spec; set list {}
        foreach u $::sizes { while {$rem >= $u} { lappend list dotaper_inv_hv_$u; set rem [expr {$rem-$u}] } }
    } else { set list [list $spec] }
    foreach c $list {
        set w [lindex $::info($c) 0]
        if {$run + $w > $::tpl::tap_max} { place $::tap; set run 0.0 }
        lappend mine [list $c $x]
        place $c; set run [expr {$run + $w}]
    }
    return $mine
}
# optional study variants: STAGGER = a delay cell; the last stage is split in two
# halves, the second switched through the delay cell. DECAP = number of decap cells.
# FOLD = largest row width (um): long stages folded into several rows (layout/chain_fold.tcl)
if {[info exists env(FOLD)] && $env(FOLD) > 0} {
    source $root/layout/chain_fold.tcl
    quit -noprompt
}
set stagger [expr {[info exists env(STAGGER)] ? $env(STAGGER) : ""}]
set ndecap [expr {[info exists env(DECAP)] ? $env(DECAP) : 0}]
if {$stagger ne ""} { addpath $root/cells/$stagger; set info($stagger) [lefinfo $stagger] }
set decapcell dotaper_decap_hv_16
if {$ndecap} { addpath $root/cells/$decapcell; set info($decapcell) [lefinfo $decapcell] }
place $tap
set groups {}
set N [llength $fingers]
for {set k 0} {$k < $N} {incr k} {
    set gin $k; set gout [expr {$k == $N-1 ? -1 : $k+1}]
    set s [lindex $fingers $k]
    if {$k == 0 && $fj} { set s FIRST }
    if {$k == $N-1 && $stagger ne ""} {
        set sa [expr {($s+1)/2}]; set sb [expr {$s - $sa}]
        lappend groups [list [addcells $sa] $gin -1]
        lappend groups [list [addcells $stagger] $gin D]
        lappend groups [list [addcells $sb] D -1]
    } else {
        lappend groups [list [addcells $s] $gin $gout]
    }
}
for {set i 0} {$i < $ndecap} {incr i} { addcells $decapcell }
place $tap
set W $x
# vias and Metal2 routing
set sw $::tpl::site_w; set xo $::tpl::m2_xoff
set yA $::tpl::pc_y; set yY $::tpl::ybus_y
# Via1/Via2 (m2c/m3c) 0.20 um squares: the kit's GDS writer shrinks a contact area by its
# border to the 0.19 um cut and writes no cut for a smaller area (0.19 gave an open chain GDS).
# DAMAGE_VIA_HALF overrides the half size for tests/damage_via.sh only.
set hv [expr {[info exists ::env(DAMAGE_VIA_HALF)] ? $::env(DAMAGE_VIA_HALF) : 0.10}]; set m2h 0.10
proc via {type xc yc} {
    R $type [expr {$xc-$::hv}] [expr {$yc-$::hv}] [expr {$xc+$::hv}] [expr {$yc+$::hv}]
}
# per group: A via x list, Y via x list, first cell x
set gv {}
foreach g $groups {
    lassign $g cells gin gout
    set av {}; set yv {}
    foreach cx $cells {
        lassign $cx c x0
        lassign [dict get [lindex $info($c) 1] A] a0 - a1 -
        set t [expr {$x0 + ($a0+$a1)/2.0}]
        via m2c $t $yA; lappend av $t
        lassign [dict get [lindex $info($c) 1] Y] b0 - b1 -
        set n0 [llength $yv]
        for {set t [expr {$xo + $sw*ceil(($x0+$b0+0.145-$xo)/$sw)}]} {$t <= $x0+$b1-0.145+1e-6} {set t [expr {$t+$sw}]} {
            via m2c $t $yY; lappend yv $t
        }
        if {[llength $yv] == $n0} {
            # no vertical track inside the pin with the 0.05 end enclosure: centre of the pin
            if {$b1 - $b0 < 0.29 - 1e-6} { error "Y pin of $c too short for a Via1" }
            set t [expr {$x0 + ($b0+$b1)/2.0}]; via m2c $t $yY; lappend yv $t
        }
    }
    lappend gv [list $av $yv [lindex $cells 0 1] $gin $gout]
}
set nets [lsort -unique [concat [lmap g $gv {lindex $g 3}] [lmap g $gv {lindex $g 4}]]]
foreach n $nets {
    set drv [lsearch -all -inline -index 4 $gv $n]
    set lds [lsearch -all -inline -index 3 $gv $n]
    set la [concat {*}[lmap g $lds {lindex $g 0}]]
    if {$n eq "0"} {
        set xl [expr {$sw/2}]
        R metal2 $xl [expr {$yA-$m2h}] [expr {[lindex $la end]+0.145}] [expr {$yA+$m2h}]
        box [f $xl]um [f [expr {$yA-$m2h}]]um [f [expr {$xl+0.4}]]um [f [expr {$yA+$m2h}]]um
        label IN c metal2; port make 1; port class input
        continue
    }
    if {$n eq "-1"} {
        # output: a segment over each driving group, joined by Metal3 over what lies between
        set prev {}
        foreach g $drv {
            set yv [lindex $g 1]
            R metal2 [expr {[lindex $yv 0]-0.145}] [expr {$yY-$m2h}] [expr {[lindex $yv end]+0.145}] [expr {$yY+$m2h}]
            if {$prev ne ""} {
                via m3c $prev $yY; via m3c [lindex $yv 0] $yY
                R metal3 [expr {$prev-0.145}] [expr {$yY-$m2h}] [expr {[lindex $yv 0]+0.145}] [expr {$yY+$m2h}]
            }
            set prev [lindex $yv end]
        }
        set xr [expr {$W - $sw/2}]
        R metal2 [expr {$prev-0.145}] [expr {$yY-$m2h}] $xr [expr {$yY+$m2h}]
        box [f [expr {$xr-0.4}]]um [f [expr {$yY-$m2h}]]um [f $xr]um [f [expr {$yY+$m2h}]]um
        label OUT c metal2; port make 2; port class output
        continue
    }
    # internal net: one driving group, loads right after it
    if {[llength $drv] != 1} { error "net $n: [llength $drv] drivers" }
    set yv [lindex $drv 0 1]
    set xb [lindex $lds 0 2]
    R metal2 [expr {[lindex $yv 0]-0.145}] [expr {$yY-$m2h}] [expr {$xb+$m2h}] [expr {$yY+$m2h}]
    R metal2 [expr {$xb-$m2h}] [expr {$yA-$m2h}] [expr {$xb+$m2h}] [expr {$yY+$m2h}]
    R metal2 [expr {$xb-$m2h}] [expr {$yA-$m2h}] [expr {[lindex $la end]+0.145}] [expr {$yA+$m2h}]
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
puts "chain $name: [llength $pl] cells, width [f $W] um, area [f [expr {$W*$::tpl::H}]] um2"
quit -noprompt
