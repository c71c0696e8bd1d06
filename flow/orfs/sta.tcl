# Sign-off timing of an ORFS result with OpenSTA (standalone `sta`) at two corners: the routed
# netlist (6_final.v), the routed parasitics (6_final.spef, OpenRCX with the platform's rules)
# and the routed constraints (6_final.sdc: the design's clock, propagated after CTS).
# env: NET SPEF SDC TOP OUT LIBS ("corner file corner file ..."), PHYS (regexp of physical-only
# masters that need no Liberty cell; default none), SETUP_CORNERS / HOLD_CORNERS (corners whose
# worst setup / hold slack must be >= 0; default none: report only).
# Fails (exit 1) when a Liberty does not load, a used master has no Liberty cell in a corner,
# a net lacks parasitics, an endpoint is unconstrained, or the constraints do not give exactly
# one clock, or a slack required above is negative. Reports, per corner, worst setup and hold slack and Fmax = 1 / (T - WNS_setup),
# T the clock period of the SDC (facts in OUT/sta.facts, paths in OUT/sta_<corner>.rpt), and
# writes the SDF of each corner (OUT/TOP_<corner>.sdf) for gate-level simulation.
# Spec mode (issue 49; no LIBS given): the corners, their Liberty and the corners signed off come from
# the sign-off spec (spec/signoff.tsv, flow/signoff.tcl): every corner with a Liberty in lib/, SPEFS
# ("corner file ...", flow/orfs/rcx.tcl: OpenRCX with the kit's rule set paired with the corner)
# giving each its parasitics, setup signed off at check.setup and hold at check.hold; what it used
# is written to OUT/signoff.rec for tests/signoff.sh. With LIBS (and SPEF, one file for every
# corner) it times what it is given (the kit's reference gcd, the damage tests).
set out $env(OUT)
set phys [expr {[info exists env(PHYS)] ? $env(PHYS) : {^$}}]
file mkdir $out
set facts [open $out/sta.facts w]
proc fact {k v} { global facts; puts $facts "$k=$v"; flush $facts; puts "FACT $k=$v" }
proc die {msg} { global facts; puts $facts "fail=$msg"; close $facts; puts "STA FAIL: $msg"; exit 1 }
set specmode [expr {![info exists env(LIBS)]}]
if {$specmode} {
    source [file dirname [file normalize [info script]]]/../signoff.tcl
    if {[catch {so::load} e]} { die $e }
    set libs {}; set rcs {}
    if {![info exists env(SPEFS)]} { die "spec mode needs SPEFS (corner file ...)" }
    foreach c [so::corners] {
        set f [so::liberty $c lib]
        if {$f eq ""} { fact corner_$c "not timed: no [so::get corner.$c.liberty].lib in lib/"; continue }
        if {![dict exists $env(SPEFS) $c]} { die "no SPEF for corner $c in SPEFS" }
        dict set libs $c $f
        lappend rcs $c $f [so::rules $c]
    }
    set env(SETUP_CORNERS) [lmap c [so::get check.setup] { expr {[dict exists $libs $c] ? $c : [continue]} }]
    set env(HOLD_CORNERS) [lmap c [so::get check.hold] { expr {[dict exists $libs $c] ? $c : [continue]} }]
} else { set libs $env(LIBS) }
define_corners {*}[dict keys $libs]
dict for {c f} $libs {
    if {![file exists $f]} { die "$f missing" }
    if {[catch {read_liberty -corner $c $f} err]} { die "$f does not load: $err" }
}
read_verilog $env(NET)
if {[catch {link_design $env(TOP)} err]} { die "link: $err" }
# every used master needs a Liberty cell in every corner (link alone would make black boxes)
set missing {}
# leaf instances (a hierarchical netlist, as ORFS's kit gcd writes, has module instances too)
set refs {}
foreach i [get_cells -hierarchical *] {
    if {[get_property $i is_hierarchical]} continue
    lappend refs [get_property $i ref_name]
}
foreach m [lsort -unique $refs] {
    if {[regexp $phys $m]} continue
    dict for {c f} $libs {
        if {![llength [get_lib_cells -quiet [file rootname [file tail $f]]/$m]]} { lappend missing "$m ($c)" }
    }
}
if {[llength $missing]} { die "no Liberty cell for [join $missing {, }]" }
fact instances [llength $refs]
# cells used: count and Liberty area (first corner) per master
set c0 [lindex [dict keys $libs] 0]
set l0 [file rootname [file tail [dict get $libs $c0]]]
set cnt [dict create]
foreach m $refs { dict incr cnt $m }
set atot 0.0
dict for {m k} $cnt {
    set lc [get_lib_cells -quiet $l0/$m]
    set a [expr {[llength $lc] ? [get_property $lc area] : 0.0}]
    set atot [expr {$atot + $k * $a}]
    fact cell:$m "$k [format %.2f [expr {$k * $a}]]"
}
fact cell_area_um2 [format %.1f $atot]
if {$specmode} { dict for {c f} $env(SPEFS) { if {[dict exists $libs $c]} { read_spef -corner $c $f } } } else { read_spef $env(SPEF) }
read_sdc $env(SDC)
if {$specmode} { so::record $out/signoff.rec $rcs $env(SETUP_CORNERS) $env(HOLD_CORNERS) }
set clks [all_clocks]
if {[llength $clks] != 1} { die "[llength $clks] clocks in $env(SDC), expected 1" }
set T [get_property [lindex $clks 0] period]
fact clock [get_name [lindex $clks 0]]
fact period_ns [format %.3f $T]
# parasitics on every net (report lists the unannotated ones)
report_parasitic_annotation -report_unannotated > $out/annotation.rpt
set f [open $out/annotation.rpt]; set ann [read $f]; close $f
if {![regexp {Found (\d+) unannotated drivers} $ann -> nun]} { die "cannot read the annotation report ($out/annotation.rpt)" }
# a driver pin left open (CTS dummy loads) has no net to annotate
set open 0; set noload 0; set bad {}
foreach line [lrange [split $ann \n] 1 end] {
    set p [string trim $line]
    if {$p eq "" || [regexp {^Found} $p]} continue
    set pin [get_pins -quiet $p]
    if {![llength $pin]} { die "annotation report names an unknown pin $p" }
    set net [$pin net]
    if {$net eq "NULL"} { incr open; continue }
    # a net that drives nothing (a flip-flop's unused Q_N) is not routed, so has no parasitics
    set loads [llength [get_ports -quiet -of_objects [get_nets [get_full_name $net]]]]
    foreach q [get_pins -quiet -of_objects [get_nets [get_full_name $net]]] {
        if {[get_property $q direction] ne "output"} { incr loads }
    }
    if {$loads} { lappend bad $p } else { incr noload }
}
fact open_driver_pins $open
fact loadless_nets $noload
fact unannotated_nets [llength $bad]
if {[llength $bad]} { die "[llength $bad] driven nets without parasitics: [lrange $bad 0 4] (see $out/annotation.rpt)" }
# every timing endpoint constrained
check_setup -verbose -unconstrained_endpoints > $out/unconstrained.rpt
set f [open $out/unconstrained.rpt]; set unc [read $f]; close $f
if {[regexp {(\d+) unconstrained endpoints} $unc -> nunc] && $nunc > 0} { die "$nunc unconstrained endpoints (see $out/unconstrained.rpt)" }
foreach c [dict keys $libs] {
    report_checks -corner $c -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 > $out/sta_$c.rpt
    report_checks -corner $c -path_delay min -format full_clock_expanded -digits 3 >> $out/sta_$c.rpt
    set ws [worst_slack -corner $c -max]
    set wh [worst_slack -corner $c -min]
    fact setup_wns_$c [format %.4f $ws]
    fact hold_wns_$c [format %.4f $wh]
    set path [lindex [find_timing_paths -corner $c -path_delay max] 0]
    fact setup_path_$c "[get_full_name [get_property $path startpoint]] -> [get_full_name [get_property $path endpoint]]"
    # delays of the routed design for gate-level simulation (cells and interconnect, this corner)
    write_sdf -corner $c -include_typ -no_timestamp -no_version -digits 4 $out/$env(TOP)_$c.sdf
    fact fmax_mhz_$c [format %.1f [expr {1000.0 / ($T - $ws)}]]
}
set fails {}
foreach c [expr {[info exists env(SETUP_CORNERS)] ? $env(SETUP_CORNERS) : {}}] {
    if {[worst_slack -corner $c -max] < 0} { lappend fails "setup at $c" }
}
foreach c [expr {[info exists env(HOLD_CORNERS)] ? $env(HOLD_CORNERS) : {}}] {
    if {[worst_slack -corner $c -min] < 0} { lappend fails "hold at $c" }
}
if {[llength $fails]} { die "negative slack: [join $fails {, }] (see $out/sta_*.rpt)" }
close $facts
set req {}
foreach {k v} [list setup [expr {[info exists env(SETUP_CORNERS)] ? $env(SETUP_CORNERS) : {}}] hold [expr {[info exists env(HOLD_CORNERS)] ? $env(HOLD_CORNERS) : {}}]] {
    if {[llength $v]} { lappend req "$k >= 0 at [join $v { and }]" }
}
puts "STA done: [join [list {every driven net annotated} {no unconstrained endpoint} {every cell in each Liberty} {*}$req] {, }]"
