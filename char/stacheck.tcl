# Check: OpenSTA on a netlist of our cells reports path delays that agree with an
# ngspice simulation of the same netlist built from the extracted cells (within 10 %).
#   tclsh char/stacheck.tcl CASEDIR CORNER LIB.lib OUTDIR
# CASEDIR holds netlist.v (one module of our cells, one input and one output port)
# and constraints.sdc (set_input_transition on the input, set_load on the output).
# STA: report_checks -unconstrained to the output, rising and falling. Simulation:
# ideal ramp with the same 20-80 % slew, the same load, no wires (STA has none either).
# Prints "PASS sta CASE CORNER ..." or "FAIL sta CASE CORNER ..."; exit 1 on FAIL.
source [file dirname [info script]]/sta.tcl
# ---- the comparison (tests/gates.tcl calls it with numbers) ----
namespace eval stacheck { variable tol 0.10 }
# STA delay t against the simulated x: {relative error, within tol}
proc stacheck::cmp {t x} { set e [expr {($t-$x)/$x}]; list $e [expr {abs($e) <= $stacheck::tol}] }
if {[info exists ::gates_only]} return
set tol $stacheck::tol
lassign $argv case corner lib dir
if {$dir eq ""} { char::die "usage: stacheck.tcl CASEDIR CORNER LIB.lib OUTDIR" }
if {[catch {spice::corner $corner} e]} { char::die $e }
set name [file tail $case]
if {[catch {char::readfile $case/netlist.v} v] || [catch {char::readfile $case/constraints.sdc} sdc]} { char::die "$case: needs netlist.v and constraints.sdc" }
if {![regexp {module\s+(\w+)} $v -> top]} { char::die "$case/netlist.v: no module" }
set ins [regexp -all -inline {input\s+(\w+)} $v]; set outs [regexp -all -inline {output\s+(\w+)} $v]
if {[llength $ins] != 2 || [llength $outs] != 2} { char::die "$case/netlist.v: needs exactly one input and one output port" }
set in [lindex $ins 1]; set out [lindex $outs 1]
if {![regexp "set_input_transition\\s+(\[0-9.eE+-\]+)\\s+\\\[get_ports $in\\\]" $sdc -> slew]} { char::die "$case: no set_input_transition on $in" }
if {![regexp "set_load\\s+(\[0-9.eE+-\]+)\\s+\\\[get_ports $out\\\]" $sdc -> load]} { char::die "$case: no set_load on $out" }
set insts {}
foreach {- cell inst conns} [regexp -all -inline {(dotaper_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;} $v] {
    set m {}
    foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $conns] { dict set m $p $n }
    lappend insts [list $cell $inst $m]
}
if {![llength $insts]} { char::die "$case/netlist.v: no dotaper cell instances" }
file mkdir $dir
# --- STA
set s "read_liberty [file normalize $lib]\nread_verilog [file normalize $case/netlist.v]\nlink_design $top\nread_sdc [file normalize $case/constraints.sdc]\n"
append s "report_checks -unconstrained -rise_to \[get_ports $out\] -digits 5\nreport_checks -unconstrained -fall_to \[get_ports $out\] -digits 5\n"
if {[catch {sta::run $dir/sta $s} rep]} { char::die $rep }
if {[regexp -line {^(Warning|Error).*$} $rep m]} { puts "FAIL sta $name $corner: $m"; exit 1 }
set paths {}
foreach blk [lrange [split [string map {Startpoint: \x01} $rep] \x01] 1 end] {
    if {![regexp -line "(\[\\^v\]) $in \\(in\\)" $blk -> ie] || ![regexp -line "(\[\\^v\]) $out \\(out\\)" $blk -> oe]} { puts "FAIL sta $name $corner: unreadable report (see $dir/sta/run.log)"; exit 1 }
    if {![regexp -line {^\s*([-0-9.]+)\s+data arrival time} $blk -> t]} { puts "FAIL sta $name $corner: no arrival time"; exit 1 }
    lappend paths [list [expr {$ie eq "^" ? "rise" : "fall"}] [expr {$oe eq "^" ? "rise" : "fall"}] $t]
}
# --- ngspice on the extracted cells
lassign [spice::corner $corner] model vdd temp
set d "* sta check $name $corner\n[spice::header $corner]"
foreach c [lsort -unique [lmap i $insts { lindex $i 0 }]] {
    set pex [char::pex $c]
    if {![file exists $pex]} { char::die "no extracted netlist $pex" }
    append d ".include [file normalize $pex]\n"
}
set r [expr {$slew*1e-9/0.6}]; set t1 0.2e-9; set W 10e-9; set t2 [expr {$t1+$W}]
append d "VDD vdd 0 $vdd\nVIN $in 0 PWL(0 0 $t1 0 [expr {$t1+$r}] $vdd $t2 $vdd [expr {$t2+$r}] 0)\nCL $out 0 ${load}p\n"
foreach i $insts {
    lassign $i cell inst m
    set p {}
    foreach q [spice::pins [char::pex $cell] $cell] {
        if {$q eq "VDD"} { lappend p vdd } elseif {$q eq "VSS"} { lappend p 0 } elseif {[dict exists $m $q]} { lappend p [dict get $m $q] } else { lappend p ${inst}_$q }
    }
    append d "X$inst $p $cell\n"
}
set h [expr {$vdd/2.0}]
foreach pth $paths {
    lassign $pth ie oe t
    append d ".meas tran d_$ie trig v($in) val=$h $ie=1 targ v($out) val=$h $oe=1\n"
}
append d ".tran 1p [expr {$t2+$W}]\n.end\n"
char::writefile $dir/chain.sp $d
if {[catch {spice::run $dir chain.sp} res]} { puts "FAIL sta $name $corner: ngspice run failed: [lindex [split $res \n] 0]"; exit 1 }
set bad 0; set msg {}
foreach pth $paths {
    lassign $pth ie oe t
    if {![dict exists $res d_$ie]} { puts "FAIL sta $name $corner: no simulated delay for input $ie (see $dir/chain.log)"; exit 1 }
    set x [expr {[dict get $res d_$ie]*1e9}]
    lassign [stacheck::cmp $t $x] err within
    if {!$within} { set bad 1 }
    lappend msg "$in $ie -> $out $oe: STA [format %.4f $t] ns, ngspice [format %.4f $x] ns ([format %+.1f [expr {$err*100}]] %)"
}
puts "[expr {$bad ? "FAIL" : "PASS"}] sta $name $corner: [join $msg {; }] (limit [expr {$tol*100}] %)"
exit $bad
