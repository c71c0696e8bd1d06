# Check: the specify paths of every Verilog model equal the timing arcs of the Liberty
# (related_pin -> pin, timing_sense <-> +=> / -=> / =>), and both have the same cells.
#   tclsh char/arccheck.tcl LIB.lib MODELS.v
# One line per cell "PASS arcs CELL ..." / "FAIL arcs CELL ..."; exit 1 on a failure.
source [file dirname [info script]]/common.tcl
lassign $argv lib v
if {$v eq ""} { char::die "usage: arccheck.tcl LIB.lib MODELS.v" }
if {[catch {char::readfile $lib} lt] || [catch {char::readfile $v} vt]} { char::die "cannot read $lib or $v" }
# Liberty: cell -> list of "in out sense"
set L {}; set cell ""; set pin ""; set rel ""
foreach line [split $lt \n] {
    if {[regexp {^  cell \(([^)]+)\)} $line -> cell]} { dict set L $cell {}; continue }
    if {[regexp {^    pin \(([^)]+)\)} $line -> pin]} continue
    if {[regexp {related_pin : "([^"]+)"} $line -> rel]} continue
    if {[regexp {timing_sense : (\S+);} $line -> s]} { dict lappend L $cell "$rel $pin $s" }
}
# Verilog: module -> list of "in out sense"
set V {}
foreach body [split [string map {endmodule \x01} $vt] \x01] {
    if {![regexp {module ([A-Za-z0-9_]+)} $body -> m]} continue
    dict set V $m {}
    # the default branch only (per-code delays repeat their paths under `ifdef DOTAPER_SLOW)
    regsub -all {`ifdef DOTAPER_SLOW.*?`else} $body {} body
    foreach {- i op o} [regexp -all -inline {\((\S+) (\+=>|-=>|=>) (\S+)\) =} $body] {
        dict lappend V $m "$i $o [dict get {+=> positive_unate -=> negative_unate => non_unate} $op]"
    }
    # edge-sensitive paths of the sequential models (posedge CLK => (Q +: D), Q_N -: D):
    # Liberty rising_edge arcs, written non_unate
    foreach {- i o} [regexp -all -inline {\(posedge (\S+) => \((\S+) [-+]: \S+\)\) =} $body] {
        dict lappend V $m "$i $o non_unate"
    }
}
set bad 0
foreach c [lsort -unique [concat [dict keys $L] [dict keys $V]]] {
    if {![dict exists $L $c]} { puts "FAIL arcs $c: in the Verilog, not in $lib"; set bad 1; continue }
    if {![dict exists $V $c]} { puts "FAIL arcs $c: in $lib, not in the Verilog"; set bad 1; continue }
    set l [lsort [dict get $L $c]]; set m [lsort [dict get $V $c]]
    if {$l ne $m} { puts "FAIL arcs $c: Liberty {[join $l {, }]} vs specify {[join $m {, }]}"; set bad 1 } \
    else { puts "PASS arcs $c: [llength $l] arc(s) match" }
}
exit $bad
