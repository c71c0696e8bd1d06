# FO4 delay of an extracted inverter cell: ramp -> same cell (shaping, FO4 load)
# -> DUT -> four copies. Delay 50 %-50 %; returns {tpHL tpLH} in seconds.
source [file dirname [info script]]/spice.tcl
proc fo4 {cell pex corner dir} {
    file mkdir $dir
    lassign [spice::corner $corner] lib vdd temp
    set pins [spice::pins $pex $cell]
    set inst {{name a y} {
        upvar pins pins cell cell
        set p {}
        foreach q $pins { lappend p [dict get [dict create A $a Y $y VDD VDD VSS VSS] $q] }
        return "$name $p $cell\n"
    }}
    set d "* fo4 $cell $corner\n[spice::header $corner].include [file normalize $pex]\n"
    append d "VDD VDD 0 $vdd\nVSS VSS 0 0\nVIN in 0 PWL(0 0 1n 0 1.1n $vdd 6n $vdd 6.1n 0)\n"
    append d [apply $inst XS in a]
    foreach i {1 2 3} { append d [apply $inst XSL$i a sl$i] }
    append d [apply $inst XDUT a y]
    foreach i {1 2 3 4} { append d [apply $inst XL$i y l$i] }
    foreach i {1 2 3 4} { append d [apply $inst XLL$i l$i ll$i] }
    set h [expr {$vdd/2.0}]
    append d ".tran 2p 11n\n"
    append d ".meas tran tphl trig v(a) val=$h rise=1 targ v(y) val=$h fall=1\n"
    append d ".meas tran tplh trig v(a) val=$h fall=1 targ v(y) val=$h rise=1\n.end\n"
    set fd [open $dir/fo4_$corner.sp w]; puts $fd $d; close $fd
    set r [spice::run $dir fo4_$corner.sp]
    if {![dict exists $r tphl] || ![dict exists $r tplh]} { error "FO4 $cell $corner: no result (see $dir)" }
    return [list [dict get $r tphl] [dict get $r tplh]]
}
