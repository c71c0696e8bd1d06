# Dotaper ORFS platform check on a routed database, against the row template.
# env: ODB (6_final.odb), TOP, TPL (tech/template.tcl). Checks, each failure named on a
# "PLATCHECK FAIL" line: rows on our SITE, on the site/track grid; Metal2 tracks on
# x = m2_xoff + k*site_w and Metal1 tracks on y = m1_yoff + k*track_h; Metal1 followpins of
# width rail_w on every rail; every row filled (not checked when env STAGE is set, i.e. on a
# database before filler placement); taps at most tap_max apart (and row ends
# within tap_max/2 of a tap). Exit 1 on any failure.
source $env(TPL)
read_db $env(ODB)
set block [ord::get_db_block]
set tech  [ord::get_db_tech]
set dbu   [$block getDbUnitsPerMicron]
set top   $env(TOP)
set bad 0
proc fail {msg} { global bad top; incr bad; puts "PLATCHECK FAIL $top: $msg" }
proc um {v} { global dbu; return [expr {$v / double($dbu)}] }
proc du {v} { global dbu; return [expr {round($v * $dbu)}] }
# v is on the grid off + k*pitch (database units)
proc ongrid {v off pitch} { return [expr {(($v - $off) % $pitch + $pitch) % $pitch == 0}] }
set sw [du $tpl::site_w]; set th [du $tpl::track_h]; set hh [du $tpl::H]
set m2x [du $tpl::m2_xoff]; set m1y [du $tpl::m1_yoff]; set rw [du $tpl::rail_w]

# tracks
set tg [$block findTrackGrid [$tech findLayer Metal2]]
if {$tg eq "NULL" || [$tg getNumGridPatternsX] != 1} { fail "Metal2 has no single vertical track pattern" } else {
    lassign [$tg getGridPatternX 0] o n s
    if {$s != $sw || ![ongrid $o $m2x $sw]} { fail "Metal2 tracks at x = [um $o] + k*[um $s], template wants $tpl::m2_xoff + k*$tpl::site_w (make_tracks.tcl)" }
}
set tg [$block findTrackGrid [$tech findLayer Metal1]]
if {$tg eq "NULL" || [$tg getNumGridPatternsY] != 1} { fail "Metal1 has no single horizontal track pattern" } else {
    lassign [$tg getGridPatternY 0] o n s
    if {$s != $th || ![ongrid $o $m1y $th]} { fail "Metal1 tracks at y = [um $o] + k*[um $s], template wants $tpl::m1_yoff + k*$tpl::track_h (make_tracks.tcl)" }
}

# rows: site, grid, followpins, fill, taps
set rails {}
foreach n {VDD VSS} {
    set net [$block findNet $n]
    if {$net eq "NULL"} { fail "no $n net"; continue }
    foreach s [$net getSWires] { foreach w [$s getWires] {
        if {[$w isVia] || [[$w getTechLayer] getName] ne "Metal1"} continue
        lappend rails [list $n [$w xMin] [$w yMin] [$w xMax] [$w yMax]]
    } }
}
set runs {}; set nrows 0
foreach row [$block getRows] {
    incr nrows
    set rn [$row getName]; set site [$row getSite]
    if {[$site getName] ne $tpl::site_name || [$site getWidth] != $sw || [$site getHeight] != $hh} {
        fail "row $rn on site [$site getName] [um [$site getWidth]]x[um [$site getHeight]], template wants $tpl::site_name ${tpl::site_w}x$tpl::H"
    }
    set rb [$row getBBox]
    if {![ongrid [$rb xMin] 0 $sw] || ![ongrid [$rb yMin] $m1y $th]} { fail "row $rn origin ([um [$rb xMin]], [um [$rb yMin]]) off the site/track grid" }
    # a Metal1 followpin of width rail_w centred on each rail, spanning the row
    foreach y [list [$rb yMin] [$rb yMax]] {
        set ok 0
        foreach r $rails {
            lassign $r n x0 y0 x1 y1
            if {$y0 + $y1 == 2*$y && $y1 - $y0 == $rw && $x0 <= [$rb xMin] && $x1 >= [$rb xMax]} { set ok 1; break }
        }
        if {!$ok} { fail "row $rn: no Metal1 followpin of width $tpl::rail_w on the rail at y = [um $y] (pdn.tcl)" }
    }
    set taps {}; set used 0
    foreach inst [$block getInsts] {
        set b [$inst getBBox]
        if {[$b yMin] != [$rb yMin] || [$b xMin] < [$rb xMin] || [$b xMax] > [$rb xMax]} continue
        incr used [$b getDX]
        if {[[$inst getMaster] getName] eq "dotaper_tap_hv"} { lappend taps [list [$b xMin] [$b xMax]] }
    }
    # fill comes after routing: at an earlier stage (env STAGE) rows are not yet full
    if {![info exists env(STAGE)] && $used != [$rb dx]} { fail "row $rn: [um [expr {[$rb dx] - $used}]] um not covered by cells or fill" }
    set taps [lsort -integer -index 0 $taps]
    if {![llength $taps]} { fail "row $rn has no dotaper_tap_hv (tapcell.tcl)"; continue }
    set first [um [expr {[lindex $taps 0 0] - [$rb xMin]}]]
    set last  [um [expr {[$rb xMax] - [lindex $taps end 1]}]]
    if {$first > $tpl::tap_max / 2.0 || $last > $tpl::tap_max / 2.0} { fail "row $rn: row end $first/$last um from a tap > tap_max/2 = [expr {$tpl::tap_max / 2.0}] (tapcell.tcl)" }
    set prev [$rb xMin]; set worst 0
    foreach t $taps {
        set g [um [expr {[lindex $t 0] - $prev}]]
        if {$g > $worst} { set worst $g }
        set prev [lindex $t 1]
    }
    if {$worst > $tpl::tap_max} { fail "row $rn: tapless run $worst um > tap_max $tpl::tap_max (tapcell.tcl)" }
    lappend runs $worst
}
if {$nrows == 0} { fail "no rows" }
if {$bad} { puts "PLATCHECK FAIL $top: $bad problem(s)"; exit 1 }
puts "PLATCHECK PASS $top: $nrows rows on $tpl::site_name, Metal2 x = $tpl::m2_xoff + k*$tpl::site_w, Metal1 y = $tpl::m1_yoff + k*$tpl::track_h, followpins $tpl::rail_w, rows filled, tapless run <= [format %.2f [tcl::mathfunc::max {*}$runs]] um (tap_max $tpl::tap_max)"
