# CDL of the routed ORFS netlist for LVS. env: ODB (6_final.odb), OUT (dir).
# Masters are the hand-written cell schematics (cells/*/*.cdl); fillers and taps are included.
read_db $env(ODB)
set m [open $env(OUT)/masters.cdl w]
foreach c [lsort [glob cells/*/*.cdl]] { set f [open $c]; puts $m [read $f]; close $f }
close $m
write_cdl -masters $env(OUT)/masters.cdl -include_fillers $env(OUT)/routed.cdl
puts "CDL written: $env(OUT)/routed.cdl"
