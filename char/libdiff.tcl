# Committed library file versus the regenerated one, byte for byte (no normalisation:
# the bench and writers are deterministic). On a difference, names every cell (Liberty
# "cell (X)", LEF "MACRO X", Verilog model header, CDL ".subckt X") whose text differs,
# or the header.
#   tclsh char/libdiff.tcl COMMITTED REGENERATED
# Prints one line "PASS ..." or "FAIL ..."; exit 1 on a difference, 2 on bad input.
source [file dirname [info script]]/common.tcl
lassign $argv a b
if {$b eq ""} { char::die "usage: libdiff.tcl COMMITTED REGENERATED" }
foreach f [list $a $b] { if {![file readable $f]} { char::die "cannot read $f" } }
set ta [char::readfile $a]; set tb [char::readfile $b]
if {$ta eq $tb} { puts "PASS $a equals regenerated $b"; exit 0 }
# split into {name text} sections at cell/MACRO starts
proc sections {t} {
    set out [dict create (header) ""]; set cur (header)
    foreach line [split $t \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> n] || [regexp {^MACRO\s+(\S+)} $line -> n]
            || [regexp {^// (dotaper_\S+): generated} $line -> n] || [regexp {^\* (dotaper_\S+):} $line -> n] || [regexp -nocase {^\.subckt\s+(\S+)} $line -> n]} { set cur $n }
        dict append out $cur "$line\n"
    }
    return $out
}
set sa [sections $ta]; set sb [sections $tb]
set diff {}
foreach n [lsort -unique [concat [dict keys $sa] [dict keys $sb]]] {
    if {![dict exists $sa $n]} { lappend diff "$n (only regenerated)"; continue }
    if {![dict exists $sb $n]} { lappend diff "$n (only committed)"; continue }
    if {[dict get $sa $n] ne [dict get $sb $n]} { lappend diff $n }
}
puts "FAIL $a differs from regenerated $b in: [join $diff {, }] (make char-update if intended)"
exit 1
