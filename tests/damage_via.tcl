# Damage test of verify's kit LVS on the chain GDS: a chain drawn with the old 0.19 um
# Via1/Via2 contacts (DAMAGE_VIA_HALF=0.095: Magic writes no cut) passes the kit DRC and
# netgen LVS of the .mag extraction, so verify::layout must fail it in the kit LVS of
# chain.gds, naming the chain. usage: tclsh tests/damage_via.tcl FOLD|- NAME FINGERS...
set root [file dirname [file normalize [info script]]]/..
source $root/picker/pick.tcl
source $root/flow/spice.tcl
source $root/picker/verify.tcl
set fingers [lassign $argv fold name]
if {$fold ne "-"} { set ::env(FOLD) $fold } else { unset -nocomplain ::env(FOLD) }
set ::env(DAMAGE_VIA_HALF) 0.095
# its own directory, never the chains verify reuses
set err [verify::layout $root $name $fingers $root/build/damage_via/$name]
if {$err ne ""} { puts "FAIL $name: $err"; exit 1 }
puts "PASS $name: layout, DRC, LVS and kit LVS clean"
