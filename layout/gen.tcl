# Dotaper layout generator (Magic Tcl). Draws each cell by hand-placed
# rectangles on the row template (tech/template.tcl) and saves cells/<name>/<name>.mag.
# Run: magic -dnull -noconsole -rcfile $RC layout/gen.tcl   (env CELLS="name ..." optional)
set root [file normalize [file dirname [info script]]/..]
source $root/tech/template.tcl

proc f {v} { return [format %.3f $v] }
# ::ox shifts every shape in x; ::embed set: a primitive drawn inside a bigger cell
# (frame paints only wells and rails, pins are recorded in ::epins instead of labelled)
# ::lp_narrow: a vertical gate of width L that reaches the top of the p active is drawn
# L wide up to tpl::lp_jog_y and tpl::Lp wide (centred) above it: pMOS L = Lp, nMOS L = L
set ::ox 0.0; set ::embed 0; set ::lp_narrow 1
proc R {type x0 y0 x1 y1} {
    if {$type eq "poly" && $::lp_narrow && abs(($x1-$x0)-$::tpl::L) < 1e-6 && $y1 >= $::tpl::pdiff_y1} {
        set d [expr {($::tpl::L-$::tpl::Lp)/2.0}]
        # (a piece shorter than 0.20 below the step would leave a ledge under Gat.a: narrowed whole)
        if {$y0 < $::tpl::lp_jog_y - 0.20} { Rp poly $x0 $y0 $x1 $::tpl::lp_jog_y; set y0 $::tpl::lp_jog_y }
        Rp poly [expr {$x0+$d}] $y0 [expr {$x1-$d}] $y1
        return
    }
    Rp $type $x0 $y0 $x1 $y1
}
# (`box values` sets the box as `box` does, without printing it: 1.2 s for all cells instead of 2 s)
proc Rp {type x0 y0 x1 y1} {
    box values [f [expr {$x0+$::ox}]]um [f $y0]um [f [expr {$x1+$::ox}]]um [f $y1]um
    paint $type
}
proc pin {name x0 y0 x1 y1 idx cls use {layer metal1}} {
    if {$::embed} { dict set ::epins $name [list [expr {$x0+$::ox}] $y0 [expr {$x1+$::ox}] $y1]; return }
    box values [f $x0]um [f $y0]um [f $x1]um [f $y1]um
    label $name c $layer
    port make $idx
    port class $cls
    port use $use
}
proc snap_up {w} { set p $::tpl::site_w; return [expr {ceil($w/$p - 1e-6)*$p}] }

# --- frame: rails, nwell, boundary, LEF properties -------------------------
proc frame {name W cls} {
    set H $::tpl::H; set rw [expr {$::tpl::rail_w/2.0}]
    R nwell [expr {-$::tpl::nw_xext}] $::tpl::nw_y [expr {$W+$::tpl::nw_xext}] $H
    R metal1 0 [expr {-$rw}] $W $rw
    R metal1 0 [expr {$H-$rw}] $W [expr {$H+$rw}]
    if {$::embed} { set ::ew $W; return }
    property FIXED_BBOX "0 0 [f $W] [f $H]"
    property LEFclass $cls
    property LEFsite $::tpl::site_name
    property LEFsymmetry "X Y"
}
proc rail_pins {W vddidx vssidx {welllabel 1}} {
    if {$::embed} return
    set H $::tpl::H; set rw [expr {$::tpl::rail_w/2.0}]
    pin VDD 0 [expr {$H-$rw}] $W [expr {$H+$rw}] $vddidx inout power
    pin VSS 0 [expr {-$rw}] $W $rw $vssidx inout ground
    if {$welllabel} {
        # tapless cell: the NWell is the VDD port (tied by the row's tap cells);
        # the substrate is named VSS at extraction (SUB=VSS, flow/extract.tcl)
        box 0.0um [f [expr {$H-0.01}]]um 0.01um [f $H]um
        label VDD c nwell
        port make $vddidx
    }
}

# column/gate x positions for a folded device with n gates starting at x0
proc col {x0 k} { return [expr {$x0 + $::tpl::cnt_act + $k*($::tpl::cnt + 2*$::tpl::cnt_gate + $::tpl::L)}] }
proc gate {x0 k} { return [expr {[col $x0 $k] + $::tpl::cnt + $::tpl::cnt_gate}] }
proc devw {n} { return [expr {2*$::tpl::cnt_act + $::tpl::cnt + $n*($::tpl::cnt + 2*$::tpl::cnt_gate + $::tpl::L)}] }

# contact column: cut area + metal1 from y0 to y1 (metal), cut inset set by caller
proc ncont {x y0 y1} { R hvndc $x $y0 [expr {$x+$::tpl::cnt}] $y1 }
proc pcont {x y0 y1} { R hvpdc $x $y0 [expr {$x+$::tpl::cnt}] $y1 }
proc m1col {x y0 y1} { R metal1 $x $y0 [expr {$x+$::tpl::cnt}] $y1 }
proc polycont {xc yc} {
    set h [expr {$::tpl::cnt/2.0}]
    R pc [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]
}

# y levels derived from the template
proc lv {} {
    upvar 1 y y
    set rw [expr {$::tpl::rail_w/2.0}]
    set H $::tpl::H
    set y(nd0) $::tpl::ndiff_y0; set y(nd1) $::tpl::ndiff_y1
    set y(pd0) $::tpl::pdiff_y0; set y(pd1) $::tpl::pdiff_y1
    set y(po0) [expr {$y(nd0)-$::tpl::poly_ext}]; set y(po1) [expr {$y(pd1)+$::tpl::poly_ext}]
    set y(pad0) [expr {$::tpl::pad_yc-$::tpl::pad_h/2}]; set y(pad1) [expr {$::tpl::pad_yc+$::tpl::pad_h/2}]
    set y(bus0) [expr {$::tpl::ybus_y-$::tpl::ybus_h/2}]; set y(bus1) [expr {$::tpl::ybus_y+$::tpl::ybus_h/2}]
    # drain metal keeps M1.b from the rails; source metal keeps M1.b from pad / bus
    set y(ndm0) [expr {$rw+$::tpl::m1_s}]                 ;# n drain metal bottom
    set y(nsm1) [expr {$y(pad0)-$::tpl::m1_s}]             ;# n source metal top
    set y(pdm1) [expr {$H-$rw-$::tpl::m1_s}]               ;# p drain metal top
    set y(psm0) [expr {$y(bus1)+$::tpl::m1_s}]             ;# p source metal bottom
    set y(ndc0) [expr {$y(ndm0)+0.05}]; set y(ndc1) [expr {$y(nsm1)-0.05}]
    set y(nsc0) [expr {$y(nd0)+$::tpl::cnt_act}]
    set y(pdc1) [expr {$y(pdm1)-0.05}]; set y(pdc0) [expr {$y(pd0)+$::tpl::cnt_act}]
    set y(psc0) [expr {$y(psm0)+0.05}]; set y(psc1) [expr {$y(pd1)-$::tpl::cnt_act}]
    set y(rt) [expr {$H-$rw}]; set y(rb) $rw
    # a narrowed device (picker first stage, ndiff_y1 / pdiff_y0 moved): contacts stay
    # inside the active (no-ops at the full template widths)
    set y(ndc1) [expr {min($y(ndc1), $y(nd1)-$::tpl::cnt_act)}]
    set y(pdc0) [expr {max($y(pdc0), $y(pd0)+$::tpl::cnt_act)}]
    set y(psc0) [expr {max($y(psc0), $y(pd0)+$::tpl::cnt_act)}]
}

# --- inverter / tie family --------------------------------------------------
# kind: inv | tiehi | tielo ; n: fingers (1 or even)
proc draw_inv {name n kind} {
    lv
    set W [snap_up [expr {[devw $n] + 2*$::tpl::diff_margin}]]
    set x0 [expr {($W - [devw $n])/2.0}]
    set x1 [expr {$x0 + [devw $n]}]
    frame $name $W CORE
    R hvndiff $x0 $y(nd0) $x1 $y(nd1)
    R hvpdiff $x0 $y(pd0) $x1 $y(pd1)
    for {set k 0} {$k < $n} {incr k} {
        set g [gate $x0 $k]
        R poly $g $y(po0) [expr {$g+$::tpl::L}] $y(po1)
    }
    set drains {}
    for {set k 0} {$k <= $n} {incr k} {
        set c [col $x0 $k]
        if {$k % 2 == 0} {
            ncont $c $y(nsc0) $y(ndc1); m1col $c 0 $y(nsm1)
            pcont $c $y(psc0) $y(psc1); m1col $c $y(psm0) [expr {$::tpl::H}]
        } else {
            ncont $c $y(ndc0) $y(ndc1)
            pcont $c $y(pdc0) $y(pdc1)
            lappend drains $c
        }
    }
    set tr $::tpl::m2_xoff; set sw $::tpl::site_w
    if {$n == 1} {
        # single finger: pad centred on the gate, output strip centred on the next track
        set g [gate $x0 0]; set xa [expr {$g + $::tpl::L/2.0}]
        set d [lindex $drains 0]
        set ys0 [expr {$xa + $sw - 0.15}]
        set ys1 [expr {$ys0 + 0.30}]
        polycont $xa $::tpl::pad_yc
        set pa [list [expr {$xa-$::tpl::pad_w/2}] $y(pad0) [expr {$xa+$::tpl::pad_w/2}] $y(pad1)]
        R metal1 {*}$pa
        switch $kind {
            inv {
                R metal1 $ys0 $y(ndm0) $ys1 $y(pdm1)
                pin A {*}$pa 1 input signal
                pin Y $ys0 $y(ndm0) $ys1 $y(pdm1) 2 output signal
            }
            tiehi {
                # diode-connected nMOS holds the gate net low; pMOS drain is HI
                R metal1 $ys0 $y(ndm0) $ys1 $y(pad1)
                R metal1 [lindex $pa 0] $y(pad0) $ys1 $y(pad1)
                R metal1 $ys0 [expr {$y(pad1)+$::tpl::m1_s}] $ys1 $y(pdm1)
                pin HI $ys0 [expr {$y(pad1)+$::tpl::m1_s}] $ys1 $y(pdm1) 1 output signal
            }
            tielo {
                R metal1 $ys0 $y(pad0) $ys1 $y(pdm1)
                R metal1 [lindex $pa 0] $y(pad0) $ys1 $y(pad1)
                R metal1 $ys0 $y(ndm0) $ys1 [expr {$y(pad0)-$::tpl::m1_s}]
                pin LO $ys0 $y(ndm0) $ys1 [expr {$y(pad0)-$::tpl::m1_s}] 1 output signal
            }
        }
    } else {
        # poly bar joins all gates under the pad row
        set b0 [expr {$::tpl::pad_yc - $::tpl::cnt/2 - $::tpl::cnt_act}]
        set b1 [expr {$::tpl::pad_yc + $::tpl::cnt/2 + $::tpl::cnt_act}]
        R poly [gate $x0 0] $b0 [expr {[gate $x0 [expr {$n-1}]]+$::tpl::L}] $b1
        foreach d $drains { m1col $d $y(ndm0) $y(pdm1) }
        # output bus on track ybus_y, widened by 0.07 past the outer strips (via landing)
        set bx0 [expr {[lindex $drains 0]-0.07}]; set bx1 [expr {[lindex $drains end]+$::tpl::cnt+0.07}]
        R metal1 $bx0 $y(bus0) $bx1 $y(bus1)
        # pads on every free track between drain strips
        set lo [expr {[gate $x0 0] + 0.15}]
        set hi [expr {[gate $x0 [expr {$n-1}]] + $::tpl::L - 0.15}]
        set keep [expr {0.15 + $::tpl::m1_s + $::tpl::cnt/2.0}]
        set pads {}
        for {set t $tr} {$t < $W} {set t [expr {$t+$sw}]} {
            if {$t < $lo || $t > $hi} continue
            set ok 1
            foreach d $drains { if {abs($t - ($d+$::tpl::cnt/2.0)) < $keep - 1e-6} { set ok 0 } }
            if {$ok} { lappend pads $t }
        }
        # group neighbouring tracks into one pad each
        set groups {}; set cur {}
        foreach t $pads {
            if {[llength $cur] && $t - [lindex $cur end] > $sw + 1e-6} { lappend groups $cur; set cur {} }
            lappend cur $t
        }
        if {[llength $cur]} { lappend groups $cur }
        set mid [lindex $groups [expr {[llength $groups]/2}]]
        foreach gr $groups {
            foreach t $gr { polycont $t $::tpl::pad_yc }
            set r [list [expr {[lindex $gr 0]-0.15}] $y(pad0) [expr {[lindex $gr end]+0.15}] $y(pad1)]
            R metal1 {*}$r
            if {$gr eq $mid} { pin A {*}$r 1 input signal }
        }
        pin Y $bx0 $y(bus0) $bx1 $y(bus1) 2 output signal
    }
    rail_pins $W 3 4
}

# --- clock cells: another generator call with the nMOS active narrowed to wn (um) -------
# The pMOS keeps the template's full width, so that the pull-up to pull-down ratio balances
# rise and fall at the FO4 load (measured: flow/clkbal.tcl); contacts stay inside (lv).
proc draw_narrow {name wn call} {
    if {$wn > $::tpl::Wn + 1e-9 || $wn < $::tpl::cnt + 2*$::tpl::cnt_act - 1e-9} { error "$name: nMOS width $wn outside [f [expr {$::tpl::cnt + 2*$::tpl::cnt_act}]] .. $::tpl::Wn" }
    set keep $::tpl::ndiff_y1; set keepw $::tpl::Wn
    set ::tpl::ndiff_y1 [expr {$::tpl::ndiff_y0 + $wn}]; set ::tpl::Wn $wn
    set rc [catch {{*}[lreplace $call 1 0 $name]} err opts]
    set ::tpl::ndiff_y1 $keep; set ::tpl::Wn $keepw
    return -options $opts $err
}

# --- multi-stage cells (buffers, delay cells): one folded diffusion row --------
# stages: list of {fingers L}. Stage i drives stage i+1; neighbouring stages share a
# source column. Stage 0's gates are pin A; the last stage's drains are pin Y. Stage
# i+1's gates take stage i's output through a pad on the shared column, fed from
# stage i's drain strips by a Metal1 bus on the output track.
# A stage may be narrower: {fingers L Wn Wp} (per finger; default the template's full
# widths). Its active runs from ndiff_y0 up Wn and from pdiff_y1 down Wp (as the picker's
# narrow first stage); a stage of other widths than its predecessor starts a new island.
proc stage_pitch {L} { return [expr {$::tpl::cnt + 2*$::tpl::cnt_gate + $L}] }
proc stage_w {st} {
    lassign $st n L wn wp
    if {$wn eq ""} { set wn $::tpl::Wn }
    if {$wp eq ""} { set wp $::tpl::Wp }
    return [list [format %.3f $wn] [format %.3f $wp]]
}
proc draw_stages {name stages} {
    lv
    set cw [expr {$::tpl::cnt + 2*$::tpl::cnt_act}]
    set total $cw
    foreach st $stages { lassign $st n L; set total [expr {$total + $n*[stage_pitch $L]}] }
    set sw $::tpl::site_w; set tr $::tpl::m2_xoff
    set keep [expr {0.15 + $::tpl::m1_s + $::tpl::cnt/2.0}]
    set W [snap_up [expr {$total + 2*$::tpl::diff_margin}]]
    # find a placement whose first stage has a pad on a vertical track
    for {set try 0} {$try < 400} {incr try} {
        set x0 [expr {$::tpl::diff_margin + 0.005*$try}]
        # columns: list of {x type region}; gates: list of {x L region}
        set cols {}; set gates {}; set x [expr {$x0 + $::tpl::cnt_act}]
        set r 0; set isl 0; set rstart {}; set total $cw; set islw [list [stage_w [lindex $stages 0]]]
        foreach st $stages {
            lassign $st n L
            if {$r > 0 && ([lindex $cols end 1] eq "D" || [stage_w $st] ne [lindex $islw end])} {
                # previous stage ends on its output: start a new diffusion island (Act.b 0.21)
                set x [expr {$x + $::tpl::cnt + 2*$::tpl::cnt_act + 0.21}]
                incr isl; lappend islw [stage_w $st]
            }
            lappend rstart $x
            for {set j 0} {$j <= $n} {incr j} {
                if {$r == 0} { set typ [expr {($n-$j) % 2 == 0 ? "S" : "D"}] } else { set typ [expr {$j % 2 == 0 ? "S" : "D"}] }
                if {$r == 0 || $j > 0 || [lindex $cols end 0] != $x} { lappend cols [list $x $typ $r $isl] }
                if {$j < $n} { lappend gates [list [expr {$x + $::tpl::cnt + $::tpl::cnt_gate}] $L $r]; set x [expr {$x + [stage_pitch $L]}] }
            }
            incr r
        }
        if {$x + $::tpl::cnt + $::tpl::cnt_act + $::tpl::diff_margin > $W + 1e-6} { set W [expr {$W + $sw}]; set try -1; continue }
        # shared column of stage 0 and 1 (or the cell's right end)
        set n0 [lindex $stages 0 0]
        set limit [expr {[llength $stages] > 1 ? [lindex $cols $n0 0] - 0.23 : [lindex $cols end 0] - 0.11 - 0.15}]
        set lo [expr {max(0.30, [lindex $gates 0 0] + 0.15 - 0.6)}]
        set pads {}
        for {set t $tr} {$t <= $limit + 1e-6} {set t [expr {$t+$sw}]} {
            if {$t < $lo} continue
            set ok 1
            foreach c $cols { if {[lindex $c 1] eq "D" && [lindex $c 2] == 0 && abs($t - ([lindex $c 0]+$::tpl::cnt/2.0)) < $keep - 1e-6} { set ok 0 } }
            if {$ok} { lappend pads $t }
        }
        if {[llength $pads]} break
    }
    if {![llength $pads]} { error "$name: no input pad position found" }
    frame $name $W CORE
    for {set i 0} {$i <= [lindex $cols end 3]} {incr i} {
        set ic [lsearch -all -inline -index 3 $cols $i]
        set xl [expr {[lindex $ic 0 0] - $::tpl::cnt_act}]; set xr [expr {[lindex $ic end 0] + $::tpl::cnt + $::tpl::cnt_act}]
        lassign [lindex $islw $i] wn wp
        R hvndiff $xl $y(nd0) $xr [expr {$y(nd0)+$wn}]
        R hvpdiff $xl [expr {$y(pd1)-$wp}] $xr $y(pd1)
    }
    foreach g $gates { lassign $g gx L; R poly $gx $y(po0) [expr {$gx+$L}] $y(po1) }
    set b0 [expr {$::tpl::pad_yc - 0.15}]; set b1 [expr {$::tpl::pad_yc + 0.15}]
    foreach c $cols {
        lassign $c cx typ - ci
        # contacts stay inside a narrowed active (no-ops at the full template widths)
        lassign [lindex $islw $ci] wn wp
        set nk1 [expr {min($y(ndc1), $y(nd0)+$wn-$::tpl::cnt_act)}]
        set pk0 [expr {$y(pd1)-$wp+$::tpl::cnt_act}]
        if {$typ eq "S"} {
            ncont $cx $y(nsc0) $nk1; m1col $cx 0 $y(nsm1)
            pcont $cx [expr {max($y(psc0), $pk0)}] $y(psc1); m1col $cx $y(psm0) $::tpl::H
        } else {
            ncont $cx $y(ndc0) $nk1; pcont $cx [expr {max($y(pdc0), $pk0)}] $y(pdc1)
            m1col $cx $y(ndm0) $y(pdm1)
        }
    }
    set nst [llength $stages]
    for {set r 0} {$r < $nst} {incr r} {
        set rg [lsearch -all -inline -index 2 $gates $r]
        set gl [lindex $rg 0 0]; set grr [expr {[lindex $rg end 0] + [lindex $rg end 1]}]
        set dr [lsearch -all -inline -index 2 [lsearch -all -inline -index 1 $cols D] $r]
        if {$r == 0} {
            # input pads, grouped on neighbouring tracks; the middle group is pin A
            set groups {}; set cur {}
            foreach t $pads {
                if {[llength $cur] && $t - [lindex $cur end] > $sw + 1e-6} { lappend groups $cur; set cur {} }
                lappend cur $t
            }
            lappend groups $cur
            R poly [expr {min($gl, [lindex $pads 0]-0.15)}] $b0 [expr {max($grr, [lindex $pads end]+0.15)}] $b1
            set mid [lindex $groups [expr {[llength $groups]/2}]]
            foreach gr $groups {
                foreach t $gr { polycont $t $::tpl::pad_yc }
                set rc [list [expr {[lindex $gr 0]-0.15}] $y(pad0) [expr {[lindex $gr end]+0.15}] $y(pad1)]
                R metal1 {*}$rc
                if {$gr eq $mid} { pin A {*}$rc 1 input signal }
            }
        } else {
            # pad on the shared column feeds this stage from the previous one
            set sc [lindex $rstart $r]
            set xp [expr {$sc + 0.25}]
            R poly [expr {$xp-0.15}] $b0 $grr $b1
            polycont $xp $::tpl::pad_yc
            R metal1 [expr {$xp-0.15}] $y(pad0) [expr {$xp+0.15}] $y(bus1)
            set pd [lsearch -all -inline -index 2 [lsearch -all -inline -index 1 $cols D] [expr {$r-1}]]
            R metal1 [expr {[lindex $pd 0 0]-0.07}] $y(bus0) [expr {$xp+0.15}] $y(bus1)
        }
        if {$r == $nst-1} {
            set bx0 [expr {[lindex $dr 0 0]-0.07}]; set bx1 [expr {[lindex $dr end 0]+$::tpl::cnt+0.07}]
            R metal1 $bx0 $y(bus0) $bx1 $y(bus1)
            pin Y $bx0 $y(bus0) $bx1 $y(bus1) 2 output signal
        }
    }
    rail_pins $W 3 4
}

# --- tap: n-well tie under VDD, substrate tie above VSS -----------------------
proc draw_tap {name} {
    lv
    set W [expr {2*$::tpl::site_w}]
    frame $name $W CORE
    set x0 0.20; set x1 [expr {$W-0.20}]
    set H $::tpl::H
    # n-well tie low in the NWell (NW.e1.dig 0.24 above nw_y), below the row's
    # pSD band (flow/gds_post.py), joined to the VDD rail by a Metal1 strap
    set ty [expr {$::tpl::nw_y + 0.30}]
    set x0 0.25; set x1 [expr {$W-0.25}]
    R hvnsd $x0 $ty $x1 [expr {$ty+0.40}]
    R hvnsc [expr {$x0+0.07}] [expr {$ty+0.07}] [expr {$x1-0.07}] [expr {$ty+0.33}]
    R metal1 $x0 [expr {$ty+0.02}] $x1 $H
    R hvpsd $x0 0.28 $x1 0.72
    R hvpsc [expr {$x0+0.07}] 0.35 [expr {$x1-0.07}] 0.65
    R metal1 $x0 0 $x1 0.70
    property LEFclass "CORE WELLTAP"
    rail_pins $W 1 2 0
}

# --- antenna diode: an N+ diffusion in the substrate (the kit's dantenna: Magic's ndiode,
#     Activ + the diode recognition layer) on the nMOS row, pin A over it ----------------
# The kit extracts dantenna only outside ThickGateOx (Magic's GDS input: ndiode is Activ and
# DIODE and not THKOX), so flow/gds_post.py cuts the row's ThickGateOx around the diode,
# grown by 0.28 (TGO.b 0.27: ThickGateOx to Activ outside it) and open to the cell's bottom
# edge. The hole keeps TGO.e/f (0.86) beside another antenna cell: 0.43 from the cell's
# left/right edges, at least 0.86 wide. Four sites, the diode centred: x 0.72 .. 1.20 over
# the nMOS active rows (ndiff_y0 .. ndiff_y1; the flipped row's ThickGateOx ends at the cell
# edge, 0.30 from it). The Metal1 pin covers the two middle Metal2 tracks and reaches the pad
# row, where a router lands its Via1.
proc draw_antenna {name} {
    lv
    set sw $::tpl::site_w
    set W [expr {4*$sw}]
    frame $name $W "CORE ANTENNACELL"
    set grow 0.28; set keep 0.43
    set x0 [expr {1.5*$sw}]; set x1 [expr {2.5*$sw}]
    # the ThickGateOx hole (diode grown by 0.28, flow/gds_post.py) is closed: a strip of at least
    # TGO.f 0.86 stays below it inside the cell, so that no neighbour (a facing antenna cell one
    # site off, say) can leave a narrow neck; the diode sits as high as the nMOS active may
    # (ndiff_y1: the template's N+ to NWell distance), one contact tall
    set yd1 [expr {$::tpl::ndiff_y1 + 0.05}]
    set yd0 [expr {$yd1 - $::tpl::cnt - 2*$::tpl::cnt_act - 0.01}]
    if {$x0 - $grow < $keep - 1e-9 || ($x1 - $x0) + 2*$grow < 0.86 - 1e-9} { error "$name: TGO hole rules" }
    if {$yd0 - $grow < 0.86 - 1e-9 || ($yd1 - $yd0) + 2*$grow < 0.86 - 1e-9} { error "$name: TGO hole rules (y)" }
    R ndiode $x0 $yd0 $x1 $yd1
    set cx [expr {($x0+$x1-$::tpl::cnt)/2.0}]
    set cy [expr {($yd0+$yd1-$::tpl::cnt)/2.0}]
    R ndiodec $cx $cy [expr {$cx+$::tpl::cnt}] [expr {$cy+$::tpl::cnt}]
    set pa [list [expr {$::tpl::m2_xoff + $sw - 0.16}] $y(ndm0) [expr {$::tpl::m2_xoff + 2*$sw + 0.16}] $y(pad1)]
    R metal1 {*}$pa
    pin A {*}$pa 1 input signal
    rail_pins $W 2 3
}

# --- fill: rails and NWell only ----------------------------------------------
proc draw_fill {name sites} {
    set W [expr {$sites*$::tpl::site_w}]
    frame $name $W "CORE SPACER"
    rail_pins $W 1 2
}

# --- decap: nMOS gates held at VDD, pMOS gates at VSS, through the rail metal
#     of the opposite device's outer column (no tie cell needed) ---------------
proc draw_decap {name ng} {
    lv
    set W [snap_up [expr {[devw [expr {$ng+1}]] + 2*$::tpl::diff_margin}]]
    set x0 [expr {($W - [devw [expr {$ng+1}]])/2.0}]
    frame $name $W CORE
    set xn1 [expr {[col $x0 $ng] + $::tpl::cnt + $::tpl::cnt_act}]
    set xp0 [expr {[col $x0 1] - $::tpl::cnt_act}]
    set xp1 [expr {[col $x0 [expr {$ng+1}]] + $::tpl::cnt + $::tpl::cnt_act}]
    R hvndiff $x0 $y(nd0) $xn1 $y(nd1)
    R hvpdiff $xp0 $y(pd0) $xp1 $y(pd1)
    set nb0 1.50; set nb1 1.70; set pb0 1.90; set pb1 2.10
    for {set k 0} {$k < $ng} {incr k} {
        set g [gate $x0 $k]
        R poly $g $y(po0) [expr {$g+$::tpl::L}] $nb1
        set g [gate $x0 [expr {$k+1}]]
        R poly $g $pb0 [expr {$g+$::tpl::L}] $y(po1)
    }
    set cN [col $x0 [expr {$ng+1}]]
    set c0 [col $x0 0]
    # n bar to the right end, pad under the last p column
    R poly [gate $x0 0] $nb0 [expr {$cN+0.23}] $nb1
    R poly [expr {$cN-0.07}] 1.30 [expr {$cN+0.23}] $nb1
    polycont [expr {$cN+0.08}] 1.45
    # p bar to the left end, pad over the first n column
    R poly [expr {$c0-0.07}] $pb0 [expr {[gate $x0 $ng]+$::tpl::L}] $pb1
    R poly [expr {$c0-0.07}] $pb0 [expr {$c0+0.23}] 2.30
    polycont [expr {$c0+0.08}] 2.15
    for {set k 0} {$k <= $ng} {incr k} {
        set c [col $x0 $k]
        ncont $c $y(nsc0) $y(ndc1)
        if {$k == 0} { m1col $c 0 2.28 } else { m1col $c 0 $y(nsm1) }
        set c [col $x0 [expr {$k+1}]]
        pcont $c $y(psc0) $y(psc1)
        if {$k == $ng} { m1col $c 1.32 $::tpl::H } else { m1col $c $y(psm0) $::tpl::H }
    }
    rail_pins $W 1 2
}

# --- 2:1 multiplexer: Y = S ? A1 : A0 -------------------------------------------
# One diffusion island, 6 gate columns:
#   Sb | S | rail | A0 | x | C0 | Yb | C1 | y | A1 | rail | Yb | Y
# S inverter (S -> Sb), two clocked inverters sharing the Yb column (A0 path: nMOS gate
# Sb, pMOS gate S; A1 path: nMOS gate S, pMOS gate Sb), output inverter Yb -> Y.
# The control columns C0/C1 have their poly split in the n-p gap: S runs as one poly
# shape from C0's pMOS down to C1's nMOS under the Yb column; Sb runs in Metal1 from
# the Sb column (low lane over the nMOS row) to C0's nMOS and C1's pMOS contacts.
# The Yb column joins its nMOS and pMOS contacts through the output gate's riser
# (lanes over the nMOS and pMOS rows), so the gap at the Yb column stays free.
# nout: fingers of the output inverter (2: a second Yb gate right of the Y column, joined to the
# first by a poly bar across the Y column at the pad row, and a rail column at the right end)
proc draw_mux2 {name {nout 1}} {
    lv
    if {$nout ni {1 2}} { error "$name: draw_mux2 draws 1 or 2 output fingers" }
    set W [expr {(12 + 2*($nout-1))*$::tpl::site_w}]
    frame $name $W CORE
    set H $::tpl::H; set L $::tpl::L
    # gate left edges and contact columns (see comment above)
    set g1 0.495; set g2 1.385; set g3 2.315; set g4 [expr {$g3+0.96}]
    set g5 [expr {$g4+$L+0.25}]; set g6 [expr {$g5+0.83}]
    set c0 0.225; set c1 [expr {$g1+$L+0.11}]; set c3 [expr {$g3+$L+0.11}]
    set c5 [expr {$g5+$L+0.11}]; set c6 [expr {$g6+$L+0.11}]
    set xl [expr {$c0-$::tpl::cnt_act}]; set xr [expr {$c6+$::tpl::cnt+$::tpl::cnt_act}]
    R hvndiff $xl $y(nd0) $xr $y(nd1)
    R hvpdiff $xl $y(pd0) $xr $y(pd1)
    # full gates: S (inverter), A0, A1, Yb (output inverter)
    foreach g [list $g1 $g2 $g5 $g6] { R poly $g $y(po0) [expr {$g+$L}] $y(po1) }
    # C0: nMOS gate Sb (contact blob to the left over x), pMOS gate S
    R poly $g3 $y(po0) [expr {$g3+$L}] 1.58
    R poly [expr {$g3-0.30}] 1.47 [expr {$g3+0.10}] 1.77
    polycont [expr {$g3-0.15}] 1.62
    R poly $g3 1.95 [expr {$g3+$L}] $y(po1)
    R poly [expr {$g3+0.28}] 1.76 [expr {$g3+0.78}] 2.13
    polycont [expr {$g3+0.43}] 1.98
    # S continues under the Yb column down to C1's nMOS gate
    R poly [expr {$g3+0.63}] 1.47 [expr {$g3+0.78}] 2.13
    R poly [expr {$g3+0.63}] 1.47 [expr {$g4+$L}] 1.65
    R poly $g4 $y(po0) [expr {$g4+$L}] 1.65
    # C1: pMOS gate Sb
    R poly $g4 1.83 [expr {$g4+$L}] $y(po1)
    polycont [expr {$g4+0.225}] 1.98
    # diffusion contacts
    # c0: Sb, both rows, strip across the gap
    ncont $c0 $y(ndc0) $y(ndc1); pcont $c0 $y(pdc0) $y(pdc1); m1col $c0 $y(ndm0) $y(pdm1)
    # c1, c5: rails; nMOS side kept low for the lane at 1.12-1.28
    foreach c [list $c1 $c5] { ncont $c $y(nsc0) 0.89; m1col $c 0 0.94 }
    pcont $c1 $y(psc0) $y(psc1); m1col $c1 $y(psm0) $H
    pcont $c5 2.79 $y(psc1); m1col $c5 2.74 $H
    # c3: Yb, nMOS contact low, pMOS contact high
    ncont $c3 $y(ndc0) 1.23; m1col $c3 $y(ndm0) 1.28
    pcont $c3 2.45 $y(pdc1); m1col $c3 2.40 $y(pdm1)
    # c6: Y
    ncont $c6 $y(ndc0) $y(ndc1); pcont $c6 $y(pdc0) $y(pdc1); m1col $c6 $y(ndm0) $y(pdm1)
    if {$nout == 2} {
        # second output finger: gate g7 right of the Y column, rail column c7
        set g7 [expr {$c6+$::tpl::cnt+$::tpl::cnt_gate}]; set c7 [expr {$g7+$L+0.11}]
        R hvndiff $c6 $y(nd0) [expr {$c7+$::tpl::cnt+$::tpl::cnt_act}] $y(nd1)
        R hvpdiff $c6 $y(pd0) [expr {$c7+$::tpl::cnt+$::tpl::cnt_act}] $y(pd1)
        R poly $g7 $y(po0) [expr {$g7+$L}] $y(po1)
        R poly $g6 [expr {$::tpl::pad_yc-0.15}] [expr {$g7+$L}] [expr {$::tpl::pad_yc+0.15}]
        ncont $c7 $y(nsc0) $y(ndc1); m1col $c7 0 $y(nsm1)
        pcont $c7 $y(psc0) $y(psc1); m1col $c7 $y(psm0) $H
    }
    # input pads on tracks 1 (S), 3 (A0), 8 (A1)
    set pads {}
    # (A1's contact sits 0.045 right of its pad centre: Gat.b1 0.25 to C1 pushes the gate right)
    foreach {pn xc dx} {S 0.72 0 A0 1.68 0 A1 4.08 0.045} {
        polycont [expr {$xc+$dx}] $::tpl::pad_yc
        set r [list [expr {$xc-0.15}] $y(pad0) [expr {$xc+0.15}] $y(pad1)]
        R metal1 {*}$r
        dict set pads $pn $r
    }
    # S: pad up to a bar at 1.99-2.15 over A0 to C0's pMOS contact
    R metal1 0.57 $y(pad0) 0.87 2.15
    R metal1 0.57 1.99 [expr {$g3+0.56}] 2.15
    R metal1 [expr {$g3+0.30}] 1.90 [expr {$g3+0.56}] 2.15
    # Sb: lane 1.12-1.28 from c0, riser to C0's nMOS contact, over to C1's pMOS contact
    R metal1 $c0 1.12 [expr {$g3-0.02}] 1.28
    R metal1 [expr {$g3-0.28}] 1.12 [expr {$g3-0.02}] 1.70
    R metal1 [expr {$g3-0.28}] 1.46 [expr {$g4+0.36}] 1.70
    R metal1 [expr {$g4+0.10}] 1.46 [expr {$g4+0.36}] 2.11
    # Yb: nMOS lane 1.12-1.28, pMOS lane 2.40-2.56, riser on the output gate
    set gx [expr {$g6+$L/2.0}]
    polycont $gx $::tpl::pad_yc
    R metal1 $c3 1.12 [expr {$gx+0.08}] 1.28
    R metal1 $c3 2.40 [expr {$gx+0.08}] 2.56
    R metal1 [expr {$gx-0.08}] 1.12 [expr {$gx+0.08}] 2.56
    # Y: 0.26 wide strip on track 11, 0.11 from the right edge (M1.e 0.22 to a neighbour's strip)
    set yx [expr {0.24+11*$::tpl::site_w}]
    R metal1 [expr {$yx-0.13}] $y(ndm0) [expr {$yx+0.13}] $y(pdm1)
    pin A0 {*}[dict get $pads A0] 1 input signal
    pin A1 {*}[dict get $pads A1] 2 input signal
    pin S  {*}[dict get $pads S] 3 input signal
    pin Y [expr {$yx-0.13}] $y(ndm0) [expr {$yx+0.13}] $y(pdm1) 4 output signal
    rail_pins $W 5 6
}

# --- programmable delay: tapped delay line into a 2:1 mux tree ---------------------
# nb select bits, N = 2^nb codes. N-1 delay stages (each as dotaper_dly_hv_1: L 2.0
# inverter + restoring inverter) in a row give taps T0 = A .. T(N-1); N-1 mux2 primitives
# (draw_mux2) form the tree: level 0 picks between T(2j) and T(2j+1) with S0, level k
# between level k-1 outputs with Sk. Code c selects tap c: delay = c stages + nb muxes.
# The primitives are drawn in place (::embed, ::ox); Metal1 is theirs. Routing: a Via1
# on each pin, a vertical Metal2 stub on the pin to a horizontal Metal3 track (Via2).
# Metal2 stub from a pin via at y to a track via at t, ends 0.145 past the vias, at least
# 0.8 um long (M2.d area 0.144 at width 0.20): lengthened past the track. Returns {lo hi}.
proc stubspan {y t e} {
    set lo [expr {min($y,$t)-$e}]; set hi [expr {max($y,$t)+$e}]
    if {$hi-$lo < 0.8} { if {$t < $y} { set lo [expr {$hi-0.8}] } else { set hi [expr {$lo+0.8}] } }
    return [list $lo $hi]
}
proc draw_dlyprog {name nb} {
    lv
    set N [expr {1 << $nb}]
    set x 0.0; set nets {}; set top {}
    set ::embed 1
    for {set i 1} {$i < $N} {incr i} {
        set ::ox $x; set ::epins {}
        draw_stages ${name}_d$i {{1 2.0} {1 0.45}}
        set in [expr {$i == 1 ? "A" : "T[expr {$i-1}]"}]
        dict lappend nets $in [dict get $::epins A]
        dict lappend nets T$i [dict get $::epins Y]
        if {$i == 1} { dict set top A [dict get $::epins A] }
        set x [expr {$x + $::ew}]
    }
    for {set k 0} {$k < $nb} {incr k} {
        for {set j 0} {$j < ($N >> ($k+1))} {incr j} {
            set ::ox $x; set ::epins {}
            draw_mux2 ${name}_m${k}_$j
            foreach a {A0 A1} i [list [expr {2*$j}] [expr {2*$j+1}]] {
                set in [expr {$k == 0 ? ($i == 0 ? "A" : "T$i") : "M[expr {$k-1}]_$i"}]
                dict lappend nets $in [dict get $::epins $a]
            }
            # the S pad's Via1 sits on its riser above the pad (the pad stays a whole pin)
            lassign [dict get $::epins S] sx0 sy0 sx1 sy1
            dict lappend nets S$k [list $sx0 $sy0 $sx1 $sy1 [expr {($sx0+$sx1)/2}] 1.955]
            if {$j == 0} { dict set top S$k [dict get $::epins S] }
            if {$k == $nb-1} { dict set top Y [dict get $::epins Y] } else { dict lappend nets M${k}_$j [dict get $::epins Y] }
            set x [expr {$x + $::ew}]
        }
    }
    set ::embed 0; set ::ox 0.0
    set W $x
    frame $name $W CORE
    # via point of each pin: pad centre, bus near its right end, strip on the bus track
    # vias 0.20 square: the kit's cifoutput cuts a 0.19 Via1/Via2 only with a 0.005 border
    set hv 0.10; set e 0.145; set hw 0.10
    # a net with one pin (the output mux's select) needs no routing
    set nets [dict filter $nets script {net rects} { expr {[llength $rects] > 1} }]
    set stubs {}
    dict for {net rects} $nets {
        foreach r $rects {
            lassign $r x0 y0 x1 y1 fx fy
            if {$fx ne ""} { set vx $fx; set vy $fy } \
            elseif {$x1-$x0 > 0.35} { set vx [expr {$x1-0.20}]; set vy [expr {($y0+$y1)/2}] } \
            elseif {$y1-$y0 > 0.35} { set vx [expr {($x0+$x1)/2}]; set vy $::tpl::ybus_y } \
            else { set vx [expr {($x0+$x1)/2}]; set vy [expr {($y0+$y1)/2}] }
            lappend stubs [list $net $vx $vy]
        }
    }
    # Metal3 tracks: each net spans its stubs; nets that overlap in x take different tracks
    set tracks {0.84 1.26 2.52 2.94 3.36 3.78}
    set used {}; set ty {}
    foreach net [dict keys $nets] {
        set xs [lmap s [lsearch -all -inline -index 0 $stubs $net] { lindex $s 1 }]
        set a [expr {[tcl::mathfunc::min {*}$xs]-0.5}]; set b [expr {[tcl::mathfunc::max {*}$xs]+0.5}]
        set t ""
        foreach yt $tracks {
            set free 1
            foreach u [lsearch -all -inline -index 0 $used $yt] { if {!([lindex $u 2] < $a || [lindex $u 1] > $b)} { set free 0 } }
            if {$free} { set t $yt; break }
        }
        if {$t eq ""} { error "$name: no Metal3 track for $net" }
        lappend used [list $t $a $b]; dict set ty $net $t
        # M3.d area 0.144: a short track is lengthened to 0.8 um
        set m0 [expr {$a+0.5-$e}]; set m1 [expr {$b-0.5+$e}]
        if {$m1-$m0 < 0.8} { set c [expr {($m0+$m1)/2}]; set m0 [expr {$c-0.4}]; set m1 [expr {$c+0.4}] }
        R metal3 $m0 [expr {$t-$hw}] $m1 [expr {$t+$hw}]
    }
    # stubs of different nets must keep Metal2 spacing where their y ranges overlap
    foreach s $stubs {
        lassign $s net vx vy; set t [dict get $ty $net]
        lassign [stubspan $vy $t $e] lo hi
        foreach s2 $stubs {
            lassign $s2 n2 x2 y2; set t2 [dict get $ty $n2]
            lassign [stubspan $y2 $t2 $e] y2 t2
            if {$n2 eq $net} continue
            if {abs($x2-$vx) < 2*$hw+0.21 && !($t2 < $lo-0.21 || $y2 > $hi+0.21)} {
                error "$name: Metal2 stubs of $net and $n2 too close at x=$vx"
            }
        }
        R m2c [expr {$vx-$hv}] [expr {$vy-$hv}] [expr {$vx+$hv}] [expr {$vy+$hv}]
        R metal2 [expr {$vx-$hw}] $lo [expr {$vx+$hw}] $hi
        R m3c [expr {$vx-$hv}] [expr {$t-$hv}] [expr {$vx+$hv}] [expr {$t+$hv}]
    }
    # a pin label must not cover a Via1 (Magic's LEF pin would keep only a sliver of Metal1
    # beside it): the pin is the larger part of the shape left or right of the via
    foreach pn [dict keys $top] {
        lassign [dict get $top $pn] x0 y0 x1 y1
        set net [expr {$pn eq "Y" ? "" : $pn}]
        foreach s [lsearch -all -inline -index 0 $stubs $net] {
            lassign $s - vx vy
            if {$vx > $x0 && $vx < $x1 && $vy > $y0 && $vy < $y1} {
                if {$vx-$x0 > $x1-$vx} { set x1 [expr {$vx-$hv}] } else { set x0 [expr {$vx+$hv}] }
            }
        }
        if {$x1-$x0 < 0.25} { error "$name: pin $pn too small beside its via" }
        dict set top $pn [list $x0 $y0 $x1 $y1]
    }
    set idx 1
    pin A {*}[dict get $top A] $idx input signal
    for {set k [expr {$nb-1}]} {$k >= 0} {incr k -1} {
        pin S$k {*}[dict get $top S$k] [incr idx] input signal
        # a routed select pad has its stub right above it on its only Metal2 track: the stub
        # between its two vias is also pin S$k (the router's access on Metal2)
        set sk [lsearch -inline -index 0 $stubs S$k]
        if {$sk ne ""} {
            lassign $sk - vx vy; set t [dict get $ty S$k]
            set ya [expr {min($vy,$t)+$hv}]; set yb [expr {max($vy,$t)-$hv}]
            if {$yb-$ya < 0.3} { error "$name: S$k stub too short for a pin" }
            box [f [expr {$vx-$hw}]]um [f $ya]um [f [expr {$vx+$hw}]]um [f $yb]um
            label S$k c metal2
            port make $idx; port class input; port use signal
        }
    }
    pin Y {*}[dict get $top Y] [incr idx] output signal
    rail_pins $W [incr idx] [incr idx]
}

# --- general static-CMOS stack cell (logic gates) --------------------------------
# One diffusion row per island; every gate column carries one nMOS and one pMOS on the
# same poly. spec: list of islands {gates nnets pnets}: gates = net on each gate column
# (an input pin or an internal net), nnets/pnets = net on each diffusion column (one
# more than gates); VSS/VDD join the rails, "-" = no contact (series node). Neighbouring
# gates of one input share one poly bar and one pad. Nets with contacts on both rows,
# and internal nets that drive a gate, meet on the bus track (ybus_y); nets on one row
# only join through lanes: {net n|p lo|hi col0 col1} (global column indices), a Metal1
# strap over the diffusion; a column of another net inside a lane's span is cut short
# (lo lane: from above; hi lane: from below). outs: output pin nets.
# A bus net's column on one row only that lies in a lane of its net on that row stays at the
# lane (it neither rises to the bus nor counts for the bus span): a net on both rows can thus
# reach a far column over the diffusion while another net uses the bus there (xor2, xnor2).
# Gates of one net on neighbouring columns share a poly bar also across an island gap.
# jumps: input nets whose gates cannot all be joined by poly (another input's pad lies between):
# each of their pads gets a Via1 and the pads are joined by a Metal2 strap at y = jump_y below
# the pad row (on horizontal track 2, over the nMOS, clear of every pad's Via1 access); the
# strap is the pin.
proc draw_logic {name spec lanes outs {jumps {}}} {
    lv
    set H $::tpl::H; set cnt $::tpl::cnt; set pitch [stage_pitch $::tpl::L]
    set cw [expr {$cnt + 2*$::tpl::cnt_act}]
    # column and gate geometry (x relative to 0, shifted later)
    set cols {}; set gates {}; set isl {}; set x $::tpl::cnt_act
    foreach island $spec {
        lassign $island gl nn pn
        if {[llength $nn] != [llength $gl]+1 || [llength $pn] != [llength $gl]+1} { error "$name: island '$gl' needs [expr {[llength $gl]+1}] columns" }
        if {[llength $cols]} { set x [expr {$x + $cnt + 2*$::tpl::cnt_act + 0.21}] }
        set c0 [llength $cols]
        for {set j 0} {$j <= [llength $gl]} {incr j} {
            lappend cols [list $x [lindex $nn $j] [lindex $pn $j]]
            if {$j < [llength $gl]} {
                lappend gates [list [expr {$x + $cnt + $::tpl::cnt_gate}] [lindex $gl $j] [llength $isl]]
                set x [expr {$x + $pitch}]
            }
        }
        lappend isl [list $c0 [expr {[llength $cols]-1}]]
    }
    set total [expr {$x + $cnt + $::tpl::cnt_act}]
    set W [snap_up [expr {$total + 2*$::tpl::diff_margin}]]
    set dx [expr {($W - $total)/2.0}]
    set cols [lmap c $cols { lreplace $c 0 0 [expr {[lindex $c 0]+$dx}] }]
    set gates [lmap g $gates { lreplace $g 0 0 [expr {[lindex $g 0]+$dx}] }]
    frame $name $W CORE
    foreach i $isl {
        lassign $i a b
        set xl [expr {[lindex $cols $a 0] - $::tpl::cnt_act}]; set xr [expr {[lindex $cols $b 0] + $cnt + $::tpl::cnt_act}]
        R hvndiff $xl $y(nd0) $xr $y(nd1)
        R hvpdiff $xl $y(pd0) $xr $y(pd1)
    }
    foreach g $gates { set gx [lindex $g 0]; R poly $gx $y(po0) [expr {$gx+$::tpl::L}] $y(po1) }
    # lane y ranges
    # (lanes beside a rail keep M1.e 0.22 from it: the rail is wider than 0.3 and runs along)
    set ly(n,lo) [list [expr {$y(rb)+0.22}] [expr {$y(rb)+0.38}]]
    set ly(n,hi) [list [expr {$y(nsm1)-0.16}] $y(nsm1)]
    set ly(p,lo) [list $y(psm0) [expr {$y(psm0)+0.16}]]
    set ly(p,hi) [list [expr {$y(rt)-0.38}] [expr {$y(rt)-0.22}]]
    # nets that use the bus: contacts on both rows, or driving a gate
    set gnets [lsort -unique [lmap g $gates { lindex $g 1 }]]
    set busnets {}
    foreach c $cols {
        lassign $c cx nn pn
        foreach n [list $nn $pn] {
            if {$n in {VDD VSS -}} continue
            set both [expr {[lsearch -exact -index 1 $cols $n] >= 0 && [lsearch -exact -index 2 $cols $n] >= 0}]
            if {$both || $n in $gnets || $n in $outs} { if {$n ni $busnets} { lappend busnets $n } }
        }
    }
    # lane-only columns {ci side}: a bus net on one row of this column, inside a lane of its net
    set laneonly {}
    set ci 0
    foreach c $cols {
        lassign $c cx nn pn
        foreach side {n p} net [list $nn $pn] other [list $pn $nn] {
            if {$net ni $busnets || $other eq $net} continue
            foreach ln $lanes {
                lassign $ln lnet lside lev la lb
                if {$lnet eq $net && $lside eq $side && $ci >= $la && $ci <= $lb} { lappend laneonly [list $ci $side] }
            }
        }
        incr ci
    }
    # vertical metal per column and row: {y0 y1}
    set ci 0
    foreach c $cols {
        lassign $c cx nn pn
        foreach side {n p} net [list $nn $pn] {
            if {$net eq "-"} continue
            set bn [expr {$net in $busnets && [list $ci $side] ni $laneonly}]
            if {$side eq "n"} {
                if {$net eq "VSS"} { set m [list 0 $y(nsm1)] } elseif {$bn} { set m [list $y(ndm0) $y(bus1)] } else { set m [list $y(ndm0) $y(nsm1)] }
            } else {
                if {$net eq "VDD"} { set m [list $y(psm0) $H] } elseif {$bn} { set m [list $y(bus0) $y(pdm1)] } else { set m [list $y(psm0) $y(pdm1)] }
            }
            lassign $m m0 m1
            foreach ln $lanes {
                lassign $ln lnet lside lev la lb
                if {$lside ne $side || $ci < $la || $ci > $lb || $lnet eq $net} continue
                lassign $ly($side,$lev) l0 l1
                if {$lev eq "lo"} {
                    if {($side eq "n" && $net eq "VSS") || ($side eq "p" && $bn)} { error "$name: column $ci ($net) crosses $side lo lane of $lnet" }
                    set m0 [expr {max($m0, $l1 + $::tpl::m1_s)}]
                } else {
                    if {($side eq "p" && $net eq "VDD") || ($side eq "n" && $bn)} { error "$name: column $ci ($net) crosses $side hi lane of $lnet" }
                    set m1 [expr {min($m1, $l0 - $::tpl::m1_s)}]
                }
            }
            m1col $cx $m0 $m1
            if {$side eq "n"} {
                set k0 [expr {max($m0+0.05, $y(nd0)+$::tpl::cnt_act)}]; set k1 [expr {min($m1-0.05, $y(nd1)-$::tpl::cnt_act)}]
                if {$k1 - $k0 < $cnt - 1e-6} { error "$name: column $ci n contact too short" }
                ncont $cx $k0 $k1
            } else {
                set k0 [expr {max($m0+0.05, $y(pd0)+$::tpl::cnt_act)}]; set k1 [expr {min($m1-0.05, $y(pd1)-$::tpl::cnt_act)}]
                if {$k1 - $k0 < $cnt - 1e-6} { error "$name: column $ci p contact too short" }
                pcont $cx $k0 $k1
            }
        }
        incr ci
    }
    foreach ln $lanes {
        lassign $ln lnet lside lev la lb
        lassign $ly($lside,$lev) l0 l1
        R metal1 [lindex $cols $la 0] $l0 [expr {[lindex $cols $lb 0]+$cnt}] $l1
    }
    # gate groups: neighbouring gates of one net on one island share a poly bar and a pad
    set groups {}; set cur {}
    foreach g $gates {
        if {[llength $cur] && [lindex $cur end 1] ne [lindex $g 1]} { lappend groups $cur; set cur {} }
        lappend cur $g
    }
    lappend groups $cur
    # strips that cross the pad row: n-row columns of bus nets
    set cross {}; set ci 0
    foreach c $cols { if {[lindex $c 1] in $busnets && [list $ci n] ni $laneonly} { lappend cross [lindex $c 0] }; incr ci }
    set half [expr {$::tpl::L/2.0}]
    set pads {}
    foreach gr $groups {
        set net [lindex $gr 0 1]
        set a [expr {[lindex $gr 0 0]+$half}]; set b [expr {[lindex $gr end 0]+$half}]
        if {[llength $gr] > 1} { R poly [lindex $gr 0 0] [expr {$::tpl::pad_yc-0.15}] [expr {[lindex $gr end 0]+$::tpl::L}] [expr {$::tpl::pad_yc+0.15}] }
        # pad position: on the bar, 0.18 from every crossing strip, nearest to a Metal2 track
        set best ""
        for {set xp $a} {$xp <= $b + 1e-6} {set xp [expr {$xp + 0.005}]} {
            set ok 1
            foreach s $cross { if {$xp + 0.15 > $s - $::tpl::m1_s + 1e-6 && $xp - 0.15 < $s + $cnt + $::tpl::m1_s - 1e-6} { set ok 0 } }
            if {!$ok} continue
            set k [expr {round(($xp - $::tpl::m2_xoff)/$::tpl::site_w)}]
            set dt [expr {abs($xp - ($::tpl::m2_xoff + $k*$::tpl::site_w)) + 0.001*abs($xp - ($a+$b)/2)}]
            if {$best eq "" || $dt < [lindex $best 1]} { set best [list $xp $dt] }
        }
        if {$best eq ""} { error "$name: no pad position for gate net $net" }
        set xp [f [lindex $best 0]]
        polycont $xp $::tpl::pad_yc
        set r [list [expr {$xp-0.15}] $y(pad0) [expr {$xp+0.15}] $y(pad1)]
        R metal1 {*}$r
        lappend pads $net $r
    }
    # bus segments: columns of the net and risers of its pads
    foreach net $busnets {
        set xs {}; set ci 0
        foreach c $cols {
            if {([lindex $c 1] eq $net && [list $ci n] ni $laneonly) || ([lindex $c 2] eq $net && [list $ci p] ni $laneonly)} { lappend xs [lindex $c 0] [expr {[lindex $c 0]+$cnt}] }
            incr ci
        }
        set ext [expr {$net in $outs ? 0.07 : 0.0}]
        set x0 [expr {[tcl::mathfunc::min {*}$xs]-$ext}]; set x1 [expr {[tcl::mathfunc::max {*}$xs]+$ext}]
        # a pad of this net rises to the bus on its side facing the net's columns (0.16 wide)
        set xm [expr {([tcl::mathfunc::min {*}$xs]+[tcl::mathfunc::max {*}$xs])/2.0}]
        foreach {pn r} $pads {
            if {$pn ne $net} continue
            lassign $r r0 - r1
            if {($r0+$r1)/2.0 < $xm} { set r0 [expr {$r1-$::tpl::m1_w}] } else { set r1 [expr {$r0+$::tpl::m1_w}] }
            R metal1 $r0 $y(pad0) $r1 $y(bus1)
            set x0 [expr {min($x0, $r0)}]; set x1 [expr {max($x1, $r1)}]
        }
        R metal1 $x0 $y(bus0) $x1 $y(bus1)
        set bus($net) [list $x0 $y(bus0) $x1 $y(bus1)]
    }
    # pins: inputs in gate order of first use, then outputs
    # Metal2 jumps: Via1 on every pad of the net, stubs down to the strap (0.20 wide; a 0.20 Via1
    # box gives the kit's 0.19 cut; stub ends 0.145 past the via centre: V1 end enclosure)
    set hv 0.10; set e 0.145
    foreach jn $jumps {
        set xs [lmap {pn r} $pads { if {$pn ne $jn} continue; expr {([lindex $r 0]+[lindex $r 2])/2.0} }]
        if {[llength $xs] < 2} { error "$name: jump net $jn has [llength $xs] pad(s)" }
        set yj [expr {$::tpl::m1_yoff + 2*$::tpl::track_h}]
        foreach xp $xs {
            R m2c [expr {$xp-$hv}] [expr {$::tpl::pad_yc-$hv}] [expr {$xp+$hv}] [expr {$::tpl::pad_yc+$hv}]
            R metal2 [expr {$xp-$hv}] [expr {$yj-$hv}] [expr {$xp+$hv}] [expr {$::tpl::pad_yc+$e}]
        }
        set jx0 [expr {[tcl::mathfunc::min {*}$xs]-$hv}]; set jx1 [expr {[tcl::mathfunc::max {*}$xs]+$hv}]
        R metal2 $jx0 [expr {$yj-$hv}] $jx1 [expr {$yj+$hv}]
        set jump($jn) [list $jx0 [expr {$yj-$hv}] $jx1 [expr {$yj+$hv}]]
    }
    set idx 1; set seen {}
    foreach {pn r} $pads {
        if {$pn in $busnets} continue
        if {$pn in $jumps} {
            if {$pn in $seen} continue
            lappend seen $pn
            lassign $jump($pn) x0 y0 x1 y1
            box [f $x0]um [f $y0]um [f $x1]um [f $y1]um
            label $pn c metal2
            port make $idx; port class input; port use signal
            incr idx; continue
        }
        if {$pn in $seen} { error "$name: input $pn has gates that no poly bar joins" }
        lappend seen $pn
        pin $pn {*}$r $idx input signal; incr idx
    }
    foreach o $outs { pin $o {*}$bus($o) $idx output signal; incr idx }
    rail_pins $W $idx [expr {$idx+1}]
}

# level shifters (issue 15)
source $root/layout/gen_ls.tcl
# --- composed cells (sequential): static gates in a row, nets on Metal2/Metal3 ----------
# gates: list of {spec lanes outs} draw_logic calls whose pin names are the cell's nets;
# each is drawn in place (::embed, ::ox) beside the previous one. A net with pins on
# several gates is routed as in draw_dlyprog: a Via1 on each pin (pad centre, or a point
# of an output bus free of other nets' stubs), a vertical Metal2 stub to a horizontal
# Metal3 track (Via2). ins/outs: the cell's pins, in port order; each must be a net with
# exactly one pin shape (a single input pad or an output bus), so no via sits on a pin.
proc draw_seq {name gates ins outs} {
    lv
    set x 0.0; set nets {}
    set ::embed 1
    set gi 0
    foreach g $gates {
        set ::ox $x; set ::epins {}
        draw_logic ${name}_g$gi {*}$g
        dict for {n r} $::epins { dict lappend nets $n $r }
        set x [expr {$x + $::ew}]
        incr gi
    }
    set ::embed 0; set ::ox 0.0
    set W $x
    frame $name $W CORE
    # an output pin is one shape; an input pin may feed several gates (its shapes are joined by
    # the Metal3 routing below, whose track is then the pin)
    foreach p $outs {
        if {![dict exists $nets $p] || [llength [dict get $nets $p]] != 1} { error "$name: output pin $p needs exactly one shape" }
    }
    foreach p $ins { if {![dict exists $nets $p]} { error "$name: input pin $p has no shape" } }
    set hv 0.10; set e 0.145; set hw 0.10
    set rnets [dict filter $nets script {net rects} { expr {[llength $rects] > 1} }]
    # Metal3 tracks: each net spans its pins; overlapping nets take different tracks. Not the
    # tracks next to the rails (0.42, 4.20): the power grid's Via1-Via3 stacks on the rails (where
    # a Metal4 stripe crosses a row) put Metal2/Metal3 pads there, which ignore the cell's OBS
    set tracks {0.84 1.26 2.52 2.94 3.36 3.78}
    set used {}; set ty {}; set m3 {}
    set order [lsort -command [list apply {{nets a b} {
        set sa [lmap r [dict get $nets $a] { lindex $r 0 }]; set sb [lmap r [dict get $nets $b] { lindex $r 0 }]
        expr {([tcl::mathfunc::max {*}$sb]-[tcl::mathfunc::min {*}$sb]) > ([tcl::mathfunc::max {*}$sa]-[tcl::mathfunc::min {*}$sa]) ? 1 : -1}
    }} $rnets] [dict keys $rnets]]
    set stubs {}
    # pad vias are fixed: a bus via keeps Metal2 spacing to every other net's pad in x
    set padx {}
    dict for {net rects} $rnets {
        foreach r $rects { lassign $r x0 - x1; if {$x1-$x0 <= 0.35 + 1e-6} { lappend padx [list $net [expr {($x0+$x1)/2}]] } }
    }
    foreach net $order {
        set rects [dict get $rnets $net]
        # candidate via points per shape: a pad (0.35 or less wide) only at its centre,
        # a bus anywhere along it (right end first)
        set cands {}
        foreach r $rects {
            lassign $r x0 y0 x1 y1
            set yc [expr {($y0+$y1)/2}]
            if {$x1-$x0 <= 0.35 + 1e-6} { lappend cands [list [list [expr {($x0+$x1)/2}] $yc]] } else {
                set l {}
                # (the bus is lengthened by 0.06 on the right: a via there keeps 0.41 from the
                # gate's last pad)
                for {set vx [expr {$x1+0.06-0.20}]} {$vx >= $x0+0.20-1e-6} {set vx [expr {$vx-0.05}]} {
                    set ok 1
                    foreach pp $padx { if {[lindex $pp 0] ne $net && abs([lindex $pp 1]-$vx) < 2*$hw+0.21} { set ok 0 } }
                    if {$ok} { lappend l [list $vx $yc] }
                }
                if {![llength $l]} { error "$name: no via point on the $net bus $r clear of other nets' pads" }
                lappend cands $l
            }
        }
        set xs [lmap c $cands { lindex $c 0 0 }]
        set a [expr {[tcl::mathfunc::min {*}$xs]-0.5}]; set b [expr {[tcl::mathfunc::max {*}$xs]+0.5}]
        set done 0
        foreach t $tracks {
            set free 1
            foreach u [lsearch -all -inline -index 0 $used $t] { if {!([lindex $u 2] < $a || [lindex $u 1] > $b)} { set free 0 } }
            if {!$free} continue
            # pick a via point per shape whose stub keeps Metal2 spacing to every placed stub
            set pick {}
            foreach cl $cands {
                set got ""
                foreach c $cl {
                    lassign $c vx vy
                    lassign [stubspan $vy $t $e] lo hi
                    set ok 1
                    foreach s $stubs {
                        lassign $s n2 x2 y2 t2
                        if {$n2 eq $net} continue
                        lassign [stubspan $y2 $t2 $e] lo2 hi2
                        if {abs($x2-$vx) < 2*$hw+0.21 && !($hi2 < $lo-0.21 || $lo2 > $hi+0.21)} { set ok 0; break }
                    }
                    if {$ok} { set got $c; break }
                }
                if {$got eq ""} { set pick ""; break }
                lappend pick $got
            }
            if {$pick eq ""} continue
            # the Metal3 track of this net spans the picked vias
            set px [lmap c $pick { lindex $c 0 }]
            set a [expr {[tcl::mathfunc::min {*}$px]-0.5}]; set b [expr {[tcl::mathfunc::max {*}$px]+0.5}]
            set clash 0
            foreach u [lsearch -all -inline -index 0 $used $t] { if {!([lindex $u 2] < $a || [lindex $u 1] > $b)} { set clash 1 } }
            if {$clash} continue
            lappend used [list $t $a $b]; dict set ty $net $t
            foreach c $pick { lappend stubs [list $net {*}$c $t] }
            set done 1; break
        }
        if {!$done} { error "$name: no Metal3 track and stub positions for net $net (shapes $rects; stubs $stubs; used $used)" }
        set t [dict get $ty $net]
        set m0 [expr {$a+0.5-$e}]; set m1 [expr {$b-0.5+$e}]
        if {$m1-$m0 < 0.8} { set c [expr {($m0+$m1)/2}]; set m0 [expr {$c-0.4}]; set m1 [expr {$c+0.4}] }
        R metal3 $m0 [expr {$t-$hw}] $m1 [expr {$t+$hw}]
        dict set m3 $net [list $m0 [expr {$t-$hw}] $m1 [expr {$t+$hw}]]
    }
    dict for {net rects} $rnets {
        foreach r $rects { lassign $r x0 y0 x1 y1; if {$x1-$x0 > 0.35 + 1e-6} { R metal1 $x1 $y0 [expr {$x1+0.06}] $y1 } }
    }
    foreach s $stubs {
        lassign $s net vx vy t
        lassign [stubspan $vy $t $e] lo hi
        R m2c [expr {$vx-$hv}] [expr {$vy-$hv}] [expr {$vx+$hv}] [expr {$vy+$hv}]
        R metal2 [expr {$vx-$hw}] $lo [expr {$vx+$hw}] $hi
        R m3c [expr {$vx-$hv}] [expr {$t-$hv}] [expr {$vx+$hv}] [expr {$t+$hv}]
    }
    set idx 1
    foreach p $ins {
        # a routed input (several gates): its pads carry the routing's Via1, so its Metal3
        # track is the pin (a router reaches it from Metal4 through a Via3, or along Metal3)
        if {[dict exists $m3 $p]} { pin $p {*}[dict get $m3 $p] $idx input signal metal3 } \
        else { pin $p {*}[lindex [dict get $nets $p] 0] $idx input signal }
        incr idx
    }
    foreach p $outs { pin $p {*}[lindex [dict get $nets $p] 0] $idx output signal; incr idx }
    rail_pins $W $idx [expr {$idx+1}]
}

# --- cell list ----------------------------------------------------------------
# GEN_PROCS_ONLY (layout/chain.tcl): only the drawing procedures are wanted
if {[info exists ::GEN_PROCS_ONLY]} return
# env SPEC "name {generator call}" adds a cell (damage tests), MAGOUT another output root
# (build/gen/gen.ok regenerates every cell into build/gen/mag and compares, flow/gencmp.tcl).
# Exit status: 2 on bad input (layout/cells.tcl or SPEC malformed, a name in CELLS no spec defines),
# before anything is drawn; 1 if a cell's drawing raised an error: one line "ERROR <cell>: ..."
# on stderr per such cell, which is not saved, while every other cell is drawn and saved as
# always (env GENDEBUG=1 adds the Tcl trace). Magic exits 0 on `quit` and on a script error, so
# the status comes from Tcl's exit, and the last line "gen: N layouts written" says that the
# run reached its end.
proc gen_badinput {msg} { puts stderr "gen: $msg"; exit 2 }
if {[catch {source $root/layout/cells.tcl} err]} { gen_badinput "layout/cells.tcl: [lindex [split $err \n] 0]" }
if {[info exists env(SPEC)]} {
    if {[catch {llength $env(SPEC)} n] || $n != 2 || [catch {llength [lindex $env(SPEC) 1]} m] || $m < 1} {
        gen_badinput "bad SPEC \"$env(SPEC)\": want \"name {generator call}\""
    }
    dict set cells [lindex $env(SPEC) 0] [lindex $env(SPEC) 1]
}
set outroot [expr {[info exists env(MAGOUT)] ? $env(MAGOUT) : "$root/cells"}]
set want [expr {[info exists env(CELLS)] ? $env(CELLS) : [dict keys $cells]}]
if {[catch {llength $want}]} { gen_badinput "bad CELLS \"$want\": not a list of cell names" }
set unknown [lmap name $want { if {[dict exists $cells $name]} continue; set name }]
if {[llength $unknown]} { gen_badinput "unknown cell(s) in CELLS: [join $unknown {, }] (not in layout/cells.tcl nor SPEC)" }
set failed {}
foreach name $want {
    set spec [dict get $cells $name]
    load $name -silent
    # (empty it, should Magic have found a copy on its search path; `select area` under the cell's
    # box takes its paint and labels without Magic's warning about deleting the top cell)
    select top cell; select area; catch {delete}
    # (a drawing procedure may turn the pMOS narrowing off for its cell: the level shifters);
    # a cell whose drawing failed may have left the embedding offsets set
    set ::lp_narrow 1; set ::embed 0; set ::ox 0.0
    if {[catch {{*}[lreplace $spec 1 0 $name]} err]} {
        puts stderr "ERROR $name: [lindex [split $err \n] 0] (spec: $spec)"
        if {[info exists env(GENDEBUG)]} { puts $::errorInfo }
        lappend failed $name
        continue
    }
    file mkdir $outroot/$name
    save $outroot/$name/$name.mag
    puts "generated $name"
}
if {[llength $failed]} {
    puts stderr "gen: [llength $failed] of [llength $want] cells not drawn: [join $failed {, }]"
    exit 1
}
puts "gen: [llength $want] layouts written to $outroot"
exit 0
