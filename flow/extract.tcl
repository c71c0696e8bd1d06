# Extract one cell with Magic: plain LVS netlist and a C-parasitic (coupling) netlist.
# env: CELL, MAGDIR, OUTDIR
set cell $env(CELL); set out $env(OUTDIR)
addpath $env(MAGDIR)
# substrate node name: VSS for cells (tied by tap cells in the row); the tap
# check extracts with a distinct name to prove its own ties (flow/tapcheck.tcl)
set SUB [expr {[info exists env(SUBNAME)] ? $env(SUBNAME) : "VSS"}]
cd $out
load $cell -silent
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
quit -noprompt
