# Every cell of the library in the routed block (issue 44): the masters of the DEF's COMPONENTS
# against the MACROs of the library LEF; fails naming each cell the block does not hold.
# CELLSDIR (issue 52): the library's cells (one folder each); the LEF must hold a MACRO of every one,
# so that a LEF short by whole cells fails instead of shrinking the list.
#   tclsh flow/block/cells.tcl BLOCK.def LIB.lef [CELLSDIR]    one line, exit 1 on a FAIL, 2 on bad input
lassign $argv def lef cdir
foreach f [list $def $lef] { if {$f eq "" || ![file readable $f]} { puts stderr "cells.tcl: cannot read '$f'"; exit 2 } }
if {$cdir ne "" && ![file isdirectory $cdir]} { puts stderr "cells.tcl: no folder '$cdir'"; exit 2 }
set fd [open $lef]; set macros [lsort -unique [lmap {- m} [regexp -all -inline -line {^MACRO\s+(\S+)} [read $fd]] { set m }]]; close $fd
if {$cdir ne ""} {
    set nolef [lmap c [lsort [lmap d [glob -nocomplain -type d $cdir/*] { file tail $d }]] { expr {$c in $macros ? [continue] : $c} }]
    if {[llength $nolef]} { puts "FAIL block every cell: [llength $nolef] cells of $cdir have no MACRO in [file tail $lef]: [join $nolef {, }]"; exit 1 }
}
set fd [open $def]; set t [read $fd]; close $fd
if {![regexp {COMPONENTS\s+\d+\s*;(.*?)END COMPONENTS} $t -> comps]} { puts "FAIL block every cell: no COMPONENTS section in $def"; exit 1 }
set count {}
foreach {- m} [regexp -all -inline {\-\s+\S+\s+(\S+)} $comps] { dict incr count $m }
set missing [lmap m $macros { expr {[dict exists $count $m] ? [continue] : $m} }]
if {![llength $macros]} { puts "FAIL block every cell: no MACRO in $lef"; exit 1 }
if {[llength $missing]} { puts "FAIL block every cell: [llength $missing] of [llength $macros] cells of [file tail $lef] not in the routed block: [join $missing {, }]"; exit 1 }
puts "block every cell: all [llength $macros] cells of [file tail $lef] in the routed block ([join [lmap m {dotaper_decap_hv_9 dotaper_decap_hv_16 dotaper_antenna_hv} { expr {[dict exists $count $m] ? "$m x[dict get $count $m]" : [continue]} }] {, }])"
