# Dotaper block: place and route on our own SITE with OpenROAD (one `openroad -exit` script).
# env: BLOCK_V (Verilog), OUT (build dir). Writes OUT/block.{odb,def,v,cdl,spef} and OUT/pnr.tcl.out
# (key=value facts read by the report). Any failed check exits non-zero.
source tech/template.tcl
set plat  $env(FLOW_HOME)/platforms/ihp-sg13g2
set out   $env(OUT)
set top   dotaper_block
file mkdir $out
set facts [open $out/pnr.facts w]
proc fact {k v} { global facts; puts $facts "$k=$v"; flush $facts; puts "FACT $k=$v" }
proc die_msg {msg} { puts "PNR FAIL: $msg"; exit 1 }

source flow/block/check_pl.tcl

read_lef $plat/lef/sg13g2_tech.lef
read_lef lib/dotaper_hv.lef
read_verilog $env(BLOCK_V)
link_design $top

# every logic cell of the library (cells with a truth table or a .seq) must be instantiated
set used {}
foreach inst [[ord::get_db_block] getInsts] { lappend used [[$inst getMaster] getName] }
foreach tt [lsort [concat [glob cells/*/*.tt] [glob -nocomplain cells/*/*.seq]]] {
    set c [file rootname [file tail $tt]]
    if {[lsearch -exact $used $c] < 0} { die_msg "logic cell $c not instantiated in $env(BLOCK_V)" }
}

# floorplan on our site; flipped rows alternate (rails shared at y = k*H)
# core origin on the site grid (x multiple of 0.48, y multiple of H): 120 sites x 14 rows
set cw [expr {120 * $tpl::site_w}]; set ch [expr {14 * $tpl::H}]
set cx 4.8; set cy $tpl::H
initialize_floorplan -site $tpl::site_name -die_area [list 0 0 [expr {$cw + 2*$cx}] [expr {$ch + 2*$cy}]] -core_area [list $cx $cy [expr {$cx + $cw}] [expr {$cy + $ch}]]
# our tracks: Metal1 horizontal (y pitch 0.42, offset 0), Metal2 vertical (x pitch 0.48, offset 0.24)
make_tracks Metal1 -x_offset $tpl::m2_xoff -x_pitch $tpl::site_w -y_offset $tpl::m1_yoff -y_pitch $tpl::track_h
make_tracks Metal2 -x_offset $tpl::m2_xoff -x_pitch $tpl::site_w -y_offset $tpl::m1_yoff -y_pitch $tpl::track_h
# upper layers as in the platform's make_tracks.tcl
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# taps: ordinary cells carry no well ties
# tapcell's -distance is the checkerboard offset: taps repeat every 2*distance within a row,
# so distance = tap_max/2; the tap cell is also the end cap so that row ends are tied.
tapcell -distance [expr {$tpl::tap_max / 2.0}] -tapcell_master dotaper_tap_hv -endcap_master dotaper_tap_hv

# level shifters (issue 15): every lsup_hv/lsdn_hv instance is placed (FIRM) in one column
# just right of the left end cap, one per row from row 0 up, so that their VDDL pins (the same
# Metal2 strap in every shifter, docs/levelshift.md; x is unchanged in flipped rows) line up
# at one x. The power grid runs one vertical Metal2 VDDL stripe over that x through the core
# and a horizontal Metal5 VDDL stripe (the block's VDDL pin) joined to it by a via stack in
# a row above the shifters. The strip under the Metal2 stripe in the rows above the shifters
# is a placement blockage until the fill cells (no Metal2) are placed.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set ls {}
foreach inst [$block getInsts] {
    if {[regexp {^dotaper_ls(up|dn)_hv_} [[$inst getMaster] getName]]} { lappend ls $inst }
}
set ls [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $ls]
if {![llength $ls]} { die_msg "no level shifter instance in $env(BLOCK_V)" }
if {[llength $ls] > 14} { die_msg "[llength $ls] level shifters do not fit one column of 14 rows" }
set tapw [[[ord::get_db] findMaster dotaper_tap_hv] getWidth]
set ls_x [expr {round($cx * $dbu) + $tapw}]
set strap {}; set ls_at [dict create]
set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
set r 0
foreach inst $ls {
    set m [$inst getMaster]
    set pin [$m findMTerm VDDL]
    if {$pin eq "NULL"} { die_msg "[$m getName] has no VDDL pin" }
    set bx {}
    foreach mp [$pin getMPins] { foreach g [$mp getGeometry] {
        if {[[$g getTechLayer] getName] eq "Metal2"} { lappend bx [list [$g xMin] [$g xMax]] }
    } }
    if {[llength $bx] != 1} { die_msg "[$m getName]: VDDL is not one Metal2 strap" }
    if {$strap eq ""} { set strap [lindex $bx 0] } elseif {[lindex $bx 0] ne $strap} { die_msg "[$m getName]: VDDL strap at [lindex $bx 0], others at $strap" }
    set row [lindex $rows $r]
    $inst setOrient [$row getOrient]
    $inst setLocation $ls_x [[$row getBBox] yMin]
    $inst setPlacementStatus FIRM
    dict set ls_at [$inst getName] [list {*}[$inst getLocation] [$inst getOrient]]
    puts "LS [$inst getName] [$m getName] row $r"
    incr r
}
set ls_top [[[lindex $rows [expr {$r - 1}]] getBBox] yMax]
set core [$block getCoreArea]
set vx0 [expr {$ls_x + [lindex $strap 0]}]; set vx1 [expr {$ls_x + [lindex $strap 1]}]
fact ls_count [llength $ls]
fact vddl_x_um [format %.3f [expr {($vx0 + $vx1) / 2.0 / $dbu}]]
if {$r < [llength $rows]} {
    # strip: one site left of the strap's site to one site right, rows above the shifters
    set sw [expr {round($tpl::site_w * $dbu)}]
    set ls_blk [odb::dbBlockage_create $block $ls_x $ls_top [expr {$ls_x + 3 * $sw}] [$core yMax]]
}

# power grid: Metal1 followpins on the rails, Metal4 stripes joining them, Metal5 straps;
# VDDL (second supply): Metal2 stripe over the shifters' straps, Metal5 stripe (pin) above
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDL
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal5}
add_pdn_stripe -grid grid -layer Metal1 -width $tpl::rail_w -followpins -nets {VDD VSS}
add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -pitch 16.8 -spacing 7.2 -offset 4.2 -nets {VSS VDD}
add_pdn_stripe -grid grid -layer Metal5 -width 1.2 -pitch 18.48 -spacing 8.04 -offset 6.0 -nets {VSS VDD}
set w2 [expr {($vx1 - $vx0) / double($dbu)}]
add_pdn_stripe -grid grid -layer Metal2 -width $w2 -offset [expr {(($vx0 + $vx1) / 2.0 - [$core xMin]) / double($dbu)}] -pitch [expr {[$core dx] / 2.0 / $dbu}] -number_of_straps 1 -nets VDDL -extend_to_boundary
# Metal5 VDDL: midway between two VDD/VSS Metal5 stripes (offset 6.0 + 9.24/2 + k 9.24), the
# highest such place inside the core; its via stack to the Metal2 stripe must lie above the shifters
set m5y [expr {6.0 + 9.24 / 2}]
while {[$core yMin] / double($dbu) + $m5y + 9.24 + 0.6 < [$core yMax] / double($dbu) - 0.5} { set m5y [expr {$m5y + 9.24}] }
if {([$core yMin] / double($dbu) + $m5y - 0.6) * $dbu <= $ls_top} { die_msg "no room for the VDDL Metal5 stripe above the level shifters" }
fact vddl_m5_y_um [format %.2f [expr {[$core yMin] / double($dbu) + $m5y}]]
add_pdn_stripe -grid grid -layer Metal5 -width 1.2 -offset $m5y -pitch [expr {[$core dy] / 2.0 / $dbu}] -number_of_straps 1 -nets VDDL -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
add_pdn_connect -grid grid -layers {Metal2 Metal5}
pdngen
# -extend_to_boundary (without it pdn removes the VDDL stripes as floating) also makes the Metal2
# stripe's ends at the die edge pins: drop them, so that the block's VDDL pin is the Metal5 stripe
# alone and a cut of the Metal2 stripe is not bridged by a second VDDL label in the extraction
foreach bp [[$block findBTerm VDDL] getBPins] {
    foreach b [$bp getBoxes] { if {[[$b getTechLayer] getName] ne "Metal5"} { odb::dbBox_destroy $b } }
}
set vpins [lmap bp [[$block findBTerm VDDL] getBPins] { lmap b [$bp getBoxes] { [$b getTechLayer] getName } }]
if {[lsort -unique [concat {*}$vpins]] ne "Metal5"} { die_msg "VDDL pin shapes on [concat {*}$vpins], not Metal5 only" }

# pins, placement
# (no Metal2 pin where the VDDL Metal2 stripe meets the top and bottom die edges)
set vxa [expr {$vx0 / double($dbu) - 1.0}]; set vxb [expr {$vx1 / double($dbu) + 1.0}]
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks -exclude top:$vxa-$vxb -exclude bottom:$vxa-$vxb
global_placement -density 0.6 -skip_io
global_placement -density 0.6
detailed_placement
check_pl
optimize_mirroring
detailed_placement
check_pl

# fillers: the decap cells first, then the fill cells for the gaps narrower than a decap (issue 44:
# the decaps had been left out "for M1.b", which no run showed; the block's kit DRC is the judge)
# the strip under the VDDL stripe is filled too (without ThickGateOx there TGO.e fails)
if {[info exists ls_blk]} { odb::dbBlockage_destroy $ls_blk }
filler_placement {dotaper_decap_hv_16 dotaper_decap_hv_9 dotaper_fill_hv_4 dotaper_fill_hv_2 dotaper_fill_hv_1}
# the fillers' VDD/VSS pins on the rails (the decaps hold devices: without this write_cdl gave their
# pins unconnected nets and the kit's LVS of the block failed on them)
global_connect
check_pl
# our own tap check: in every row, tapless runs <= tap_max and row ends within tap_max/2 of a tap
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach row [$block getRows] {
    set rb [$row getBBox]; set ry [$rb yMin]
    set taps {}
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] ne "dotaper_tap_hv"} continue
        set b [$inst getBBox]
        if {[$b yMin] == $ry} { lappend taps [list [$b xMin] [$b xMax]] }
    }
    set taps [lsort -integer -index 0 $taps]
    if {![llength $taps]} { die_msg "row [$row getName] has no tap" }
    set prev [$rb xMin]; set worst 0
    set first [expr {([lindex $taps 0 0] - [$rb xMin]) / double($dbu)}]
    set last  [expr {([$rb xMax] - [lindex $taps end 1]) / double($dbu)}]
    if {$first > $tpl::tap_max / 2.0 || $last > $tpl::tap_max / 2.0} { die_msg "row [$row getName]: end run $first/$last um > tap_max/2" }
    foreach t $taps {
        set g [expr {([lindex $t 0] - $prev) / double($dbu)}]
        if {$g > $worst} { set worst $g }
        set prev [lindex $t 1]
    }
    if {$worst > $tpl::tap_max} { die_msg "row [$row getName]: tapless run $worst um > $tpl::tap_max" }
    lappend runs $worst
}
fact tap_run_max_um [format %.2f [tcl::mathfunc::max {*}$runs]]
write_def $out/placed.def

# routing: signals on Metal2..Metal5 (cell pins are Metal1 pads reached by Via1)
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 0
set drvs [detailed_route_num_drvs]
fact route_drc_violations $drvs
if {$drvs != 0} { die_msg "detailed_route left $drvs violations (see $out/route_drc.rpt)" }
check_pl

# facts for the report
set core [$block getCoreArea]; set die [$block getDieArea]
fact die_w_um  [format %.2f [expr {[$die dx] / double($dbu)}]]
fact die_h_um  [format %.2f [expr {[$die dy] / double($dbu)}]]
fact core_w_um [format %.2f [expr {[$core dx] / double($dbu)}]]
fact core_h_um [format %.2f [expr {[$core dy] / double($dbu)}]]
set logic_area 0.0; set n 0
array set count {}
foreach inst [$block getInsts] {
    set m [$inst getMaster]; set name [$m getName]
    incr count($name)
    if {[$m getType] eq "CORE_SPACER" || [regexp {_(tap|fill|decap)_hv} $name]} continue
    set logic_area [expr {$logic_area + [$m getWidth] * double([$m getHeight]) / $dbu / $dbu}]
}
set core_area [expr {[$core dx] * double([$core dy]) / $dbu / $dbu}]
fact logic_area_um2 [format %.2f $logic_area]
fact utilisation_pct [format %.1f [expr {100.0 * $logic_area / $core_area}]]
foreach name [lsort [array names count]] { fact count:$name $count($name) }
# detailed-route wirelength of the signal nets, summed from OpenROAD's per-net report
set signets {}
foreach net [$block getNets] { if {[$net getSigType] eq "SIGNAL"} { lappend signets [$net getName] } }
report_wire_length -net $signets -detailed_route -file $out/wirelength.csv
set f [open $out/wirelength.csv]; set wl 0.0; set nn 0
foreach line [split [read $f] \n] {
    # lines: "drt: NET WIRELENGTH_UM PINS"
    if {[lindex $line 0] ne "drt:"} continue
    set wl [expr {$wl + [lindex $line 2]}]; incr nn
}
close $f
if {$nn != [llength $signets]} { die_msg "wirelength report has $nn of [llength $signets] nets" }
fact wirelength_um [format %.1f $wl]

write_db $out/block.odb
write_def $out/block.def
write_verilog $out/block.v
write_verilog -include_pwr_gnd $out/block_pg.v
# CDL of the routed netlist; masters are the hand-written cell schematics
set m [open $out/masters.cdl w]
foreach c [lsort [glob cells/*/*.cdl]] { set f [open $c]; puts $m [read $f]; close $f }
close $m
write_cdl -masters $out/masters.cdl -include_fillers $out/block.cdl
close $facts
puts "PNR done"
