# Parasitics of a routed ORFS result per sign-off corner (issue 49): OpenRCX on 6_final.odb with the
# kit's rule set paired with each corner of the sign-off spec that has a Liberty in lib/ (spec row
# corner.<c>.rc: typ nom, slow max, fast min), one SPEF each: OUT/<corner>.spef, and OUT/spefs.txt
# ("corner file ..." for flow/orfs/sta.tcl's SPEFS). env: ODB OUT.
source [file dirname [file normalize [info script]]]/../signoff.tcl
so::load
read_db $env(ODB)
file mkdir $env(OUT)
set spefs {}
foreach c [so::corners] {
    if {[so::liberty $c lib] eq ""} { puts "RCX $c: no Liberty in lib/, not extracted"; continue }
    set rules [so::rules $c]
    if {![file readable $rules]} { puts "RCX FAIL: no rule set $rules"; exit 1 }
    extract_parasitics -ext_model_file $rules
    write_spef $env(OUT)/$c.spef
    lappend spefs $c $env(OUT)/$c.spef
    puts "RCX $c: [file tail $rules] -> $env(OUT)/$c.spef"
}
set fd [open $env(OUT)/spefs.txt w]; puts $fd $spefs; close $fd
puts "RCX done: [expr {[llength $spefs]/2}] corners"
