# Liberty cell area against the LEF (issue 51): every cell of the Liberty files of a corner (read by
# OpenSTA) must state the area of its LEF MACRO (width x height, read by OpenROAD from the LEF), and
# every MACRO of the LEF must be a cell of those Liberty files; equal within area::tol relative (the
# Liberty writers print the product exactly, char/liberty.tcl, char/seqlib.tcl).
#   openroad -exit -no_init flow/area.tcl   env: TECHLEF LEF CORNER LIBS (the corner's Liberty files)
#   one FAIL line per cell whose area differs or that is on one side only, naming it; last line
#   "PASS|FAIL area CORNER: ..."; exit 1 on a FAIL, 2 on bad input
namespace eval area { variable tol 1e-6 }
proc area::same {lib lef} { variable tol; expr {$lef > 0 && abs($lib - $lef) <= $tol*$lef} }
if {[info exists ::gates_only]} return
foreach v {TECHLEF LEF CORNER LIBS} { if {![info exists env($v)]} { puts "area: env $v not set"; exit 2 } }
foreach f [concat [list $env(TECHLEF) $env(LEF)] $env(LIBS)] { if {![file readable $f]} { puts "area: cannot read $f"; exit 2 } }
set c $env(CORNER)
if {[catch { read_lef -tech $env(TECHLEF); read_lef -library $env(LEF) } e]} { puts "area: $env(LEF): $e"; exit 2 }
set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
set lef {}
foreach lib [[ord::get_db] getLibs] {
    if {[$lib getName] ne [file rootname [file tail $env(LEF)]]} continue
    foreach m [$lib getMasters] { dict set lef [$m getName] [expr {double([$m getWidth])/$dbu * double([$m getHeight])/$dbu}] }
}
if {![dict size $lef]} { puts "area: no MACRO read from $env(LEF)"; exit 2 }
set cells {}
foreach f $env(LIBS) {
    if {[catch {read_liberty $f} e]} { puts "area: $f does not load: $e"; exit 2 }
    set ln [get_name [lindex [get_libs *] end]]
    foreach lc [get_lib_cells $ln/*] {
        set n [get_name $lc]
        if {[dict exists $cells $n]} { puts "FAIL area $c $n: in two Liberty files"; continue }
        dict set cells $n [list [get_property $lc area] [file tail $f]]
    }
}
set bad 0; set n 0
foreach cell [lsort [dict keys $cells]] {
    lassign [dict get $cells $cell] a f
    incr n
    if {![dict exists $lef $cell]} { puts "FAIL area $c $cell: in $f, no MACRO in [file tail $env(LEF)]"; incr bad; continue }
    set w [dict get $lef $cell]
    if {![area::same $a $w]} { puts "FAIL area $c $cell: Liberty area $a um2, LEF SIZE [format %.4f $w] um2 ([format %+.2f [expr {100.0*($a-$w)/$w}]] %, $f)"; incr bad }
}
foreach m [lsort [dict keys $lef]] { if {![dict exists $cells $m]} { puts "FAIL area $c $m: MACRO of the LEF, no cell in the $c Liberty files"; incr bad; incr n } }
if {$bad} { puts "FAIL area $c: $bad of $n cells differ from the LEF ([join [lmap f $env(LIBS) {file tail $f}] {, }])"; exit 1 }
puts "PASS area $c: all $n cells of [join [lmap f $env(LIBS) {file tail $f}] {, }] state their LEF area (width x height of [file tail $env(LEF)])"
