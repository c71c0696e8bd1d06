# Extract one cell with Magic: plain LVS netlist and a C-parasitic (coupling) netlist.
# env: CELL, MAGDIR, OUTDIR
# Magic exits 0 whatever a script does: this one exits 1 with a line "EXTRACT <cell>: ..." when the
# kit's technology is not loaded, the .mag is unreadable or a netlist is not complete; the old
# netlists are deleted first, and its last line "extract.tcl: done <cell>" is what the Makefile requires.
set cell $env(CELL); set out $env(OUTDIR)
proc fail {msg} { puts "EXTRACT $::cell: $msg"; exit 1 }
if {[tech name] ne "ihp-sg13g2"} { fail "technology is '[tech name]', not ihp-sg13g2 (the kit's magicrc was not read)" }
if {![file readable $env(MAGDIR)/$cell.mag]} { fail "cannot read $env(MAGDIR)/$cell.mag" }
addpath $env(MAGDIR)
# substrate node name: VSS for cells (tied by tap cells in the row); the tap
# check extracts with a distinct name to prove its own ties (flow/tapcheck.tcl)
set SUB [expr {[info exists env(SUBNAME)] ? $env(SUBNAME) : "VSS"}]
cd $out
set outs [list ${cell}_lvs.spice ${cell}_pex.spice]
if {[info exists env(MERGE)] && $env(MERGE)} { lappend outs ${cell}_pexm.spice }
file delete -force {*}$outs
load $cell -silent
# FLAT=1 (chains, blocks of our cells): flatten first and extract one flat cell. Magic's
# hierarchical extraction flattened by ext2spice gave run-dependent coupling capacitances
# (one cap assigned to the wrong net on one machine); a flat cell extracts reproducibly.
set top $cell
if {[info exists env(FLAT)] && $env(FLAT)} {
    flatten -dotoplabels ${cell}_flat
    load ${cell}_flat
    set top ${cell}_flat
}
select top cell
extract style ngspice()
extract do local
extract all
ext2spice lvs
# FLAT=1 (chains, blocks): one flat netlist with the routing parasitics
if {[info exists env(FLAT)] && $env(FLAT)} { ext2spice hierarchy off; ext2spice subcircuit top on }
ext2spice -o ${cell}_lvs.spice
ext2spice lvs
if {[info exists env(FLAT)] && $env(FLAT)} { ext2spice hierarchy off }
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -o ${cell}_pex.spice
# MERGE=1 (picker chains): also a netlist with parallel equal-width devices merged into
# one instance with M= (Magic's ext2spice merge conservative): same nets and capacitors,
# a few instances instead of thousands, so that a long chain simulates in seconds
if {[info exists env(MERGE)] && $env(MERGE)} {
    ext2spice merge conservative
    ext2spice -o ${cell}_pexm.spice
    ext2spice merge none
}
# Magic writes devices and capacitors in a run-dependent order (the values are equal);
# sort them, with each capacitor's two nodes in order, so that every later step
# (ngspice, Liberty, fits) is reproducible byte for byte from a clean build.
proc canonical {file} {
    if {![file readable $file]} { fail "$::out/$file not written" }
    set f [open $file]; set t [read $f]; close $f
    # a flattened cell keeps the name of the cell it came from
    set t [string map [list "${::cell}_flat" $::cell] $t]
    set lines [split $t \n]
    set head {}; set xs {}; set cs {}; set tail {}; set seen 0
    foreach l $lines {
        if {[regexp {^X\S*\s+(.*)$} $l -> rest]} { lappend xs $rest; set seen 1 } \
        elseif {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(.*)$} $l -> a b v]} { lappend cs "[lsort [list $a $b]] $v"; set seen 1 } \
        elseif {$seen} { lappend tail $l } else { lappend head $l }
    }
    set out $head; set i 0
    foreach x [lsort $xs] { lappend out "X$i $x"; incr i }
    set i 0
    foreach c [lsort $cs] { lappend out "C$i $c"; incr i }
    set f [open $file w]; puts -nonewline $f [join [concat $out $tail] \n]; close $f
}
canonical ${cell}_lvs.spice
canonical ${cell}_pex.spice
if {[info exists env(MERGE)] && $env(MERGE)} { canonical ${cell}_pexm.spice }
# complete: each netlist holds the cell's subcircuit and its end
foreach o $outs {
    set f [open $o]; set t [read $f]; close $f
    if {![regexp -line "^\\.subckt ${cell}( |\$)" $t] || ![regexp -line {^\.ends\s*$} $t]} { fail "$out/$o incomplete (no .subckt $cell ... .ends)" }
}
puts "extract.tcl: done $cell"
quit -noprompt
