# Damage tests of the picker's checks on a verified case (its layout is reused):
# verify::run with a limit, Cin or cap the chain does not meet must FAIL naming the case
# and the broken check. usage: tclsh tests/damage_picker.tcl CASE KIND (tmax | amax | cin)
set root [file dirname [file normalize [info script]]]/..
source $root/picker/pick.tcl
source $root/flow/spice.tcl
source $root/picker/verify.tcl
lassign $argv case kind
set fd [open $case]; set args [string trim [read $fd]]; close $fd
set args [concat {*}[lsearch -all -inline -not -regexp [split $args "\n"] {^\s*#}]]
set cin [pick::num [lindex $args [expr {[lsearch $args --cin]+1}]] Cin F]
set cl [pick::num [lindex $args [expr {[lsearch $args --cl]+1}]] CL F]
set i [lsearch $args --tmax]
set d [pick::run $cin $cl [expr {$i >= 0 ? "delay" : "min"}] [expr {$i >= 0 ? [pick::num [lindex $args $i+1] T_max s] : ""}] typ]
switch $kind {
    tmax { dict set d mode delay; dict set d limit [expr {0.8*[dict get $d delay]}] }
    amax { dict set d mode area; dict set d limit [expr {0.9*[dict get $d area]}] }
    cin  { dict set d cin [expr {1.3*[dict get $d cin]}] }
}
# the damaged copy's results go to their own directory
exit [verify::run $root $root/build/damage_picker/damaged_[file tail $case]_$kind {} $d]
