# Verify a picked chain against ngspice on extracted cells: each stage is the
# C-extracted dotaper_inv_hv_1 with m = its finger count, the load is CL, and the
# chain input is driven by a pre-driver of size fingers[0]/taper (at least 1) fed by a
# 100 ps ramp, so the first stage sees an in-chain slew. Delay: chain input 50 % to
# output 50 %, mean of both edges. Band: BAND (relative), stated in docs/picker.md.
namespace eval verify { variable BAND 0.05 }
proc verify::run {root case o d} {

    set corner [dict get $d corner]
    set pex $root/build/cells/dotaper_inv_hv_1/pex.spice
    if {![file exists $pex]} { puts stderr "dotaper: $pex missing: run make first"; return 2 }
    set dir $root/build/verify/[file tail $case]_$corner
    file mkdir $dir
    lassign [spice::corner $corner] lib vdd temp
    set pins [spice::pins $pex dotaper_inv_hv_1]
    set inst {{name a y m} {
        upvar pins pins
        set p {}
        foreach q $pins { lappend p [dict get [dict create A $a Y $y VDD VDD VSS VSS] $q] }
        return "$name $p dotaper_inv_hv_1 m=$m\n"
    }}
    set fing [dict get $d fingers]; set N [llength $fing]
    set pre [expr {max(1, round([lindex $fing 0]/[dict get $d taper]))}]
    set T [dict get $d delay]
    set per [expr {max(4e-9, 6*$T)}]
    set t [spice::header $corner]
    set deck "* verify [file tail $case] $corner\n$t.include $pex\nVDD VDD 0 $vdd\nVSS VSS 0 0\n"
    append deck "VIN src 0 PWL(0 0 1n 0 1.1n $vdd [expr {1e-9+$per}] $vdd [expr {1.1e-9+$per}] 0)\n"
    append deck [apply $inst XPRE src s0 $pre]
    for {set i 0} {$i < $N} {incr i} { append deck [apply $inst X$i s$i s[expr {$i+1}] [lindex $fing $i]] }
    append deck "CL s$N 0 [dict get $d cl]\n"
    set h [expr {$vdd/2.0}]
    set e1 [expr {$N % 2 ? "fall" : "rise"}]; set e2 [expr {$N % 2 ? "rise" : "fall"}]
    append deck ".tran 2p [expr {1e-9+2*$per}]\n"
    append deck ".meas tran d1 trig v(s0) val=$h fall=1 targ v(s$N) val=$h $e2=1\n"
    append deck ".meas tran d2 trig v(s0) val=$h rise=1 targ v(s$N) val=$h $e1=1\n.end\n"
    set fd [open $dir/verify.sp w]; puts $fd $deck; close $fd
    set r [spice::run $dir verify.sp]
    if {![dict exists $r d1] || ![dict exists $r d2]} { puts stderr "dotaper: simulation gave no delay (see $dir)"; return 2 }
    set sim [expr {([dict get $r d1]+[dict get $r d2])/2.0}]
    set err [expr {($sim-$T)/$T}]
    set ok [expr {abs($err) <= $verify::BAND}]
    set line "[file tail $case] $corner N=$N f=[format %.3f [dict get $d taper]] fingers=[join $fing ,] predicted=[pick::eng $T s] simulated=[pick::eng $sim s] error=[format %+.2f [expr {100*$err}]]% band=±[expr {100*$verify::BAND}]%"
    set fd [open $dir/result.txt w]; puts $fd $line; close $fd
    puts "[expr {$ok ? "PASS" : "FAIL"}] $line"
    return [expr {$ok ? 0 : 1}]
}
