# DC checks for cells without logic, on the extracted netlists.
# usage: tclsh dccheck.tcl tap|fill|decap|antenna CELL PEX.spice CORNER OUTDIR [STATED.decap]
#  tap  : PEX extracted with a separate substrate name (SUBNAME=SUBFLOAT): the netlist
#         must hold no node but VDD and VSS, i.e. the NWell is tied to VDD and the
#         substrate to VSS by the cell's own ties, and VDD/VSS are distinct ports.
#  fill : no device (no element but wiring capacitance), no node but VDD and VSS, VDD and VSS
#         distinct ports, DC supply current < 1 pA at VDD (no DC path between the rails).
#  decap: every device on: each sg13_hv_nmos with its gate at VDD and drain, source and body at
#         VSS, each sg13_hv_pmos with its gate at VSS and drain, source and body at VDD (no other
#         device, no node but VDD and VSS); AC capacitance VDD-VSS (1 MHz, VDD at the corner's
#         supply) within the stated tolerance of the capacitance the cell states for the corner
#         (cells/<cell>/<cell>.decap, or STATED.decap; flow/decap.tcl: decap::gate), the value
#         its Liberty (decap_capacitance) and datasheet quote; DC leakage < 1 nA.
#  antenna: ports A VDD VSS; one device, the kit's dantenna from VSS (anode, substrate) to A
#         (cathode); with the kit's diode corner (dio_tt/ss/ff for mos_tt/ss/ff): reverse
#         leakage at A = VDD below 10 nA (into A, i.e. a reverse-biased junction), and forward
#         clamp: A at -1 V draws at least 1 uA from the substrate and 1000 x the reverse leakage
#         (the kit's model is fitted for reverse bias; its series resistance limits forward
#         current to some uA, so the clamp is checked at -1 V, not at a forced current).
# Every failure is one line "DC <kind> <cell> <corner>: FAIL ..." (exit 1; a bad argument or an
# unreadable stated-capacitance file: exit 2).
source [file dirname [info script]]/spice.tcl
source [file dirname [info script]]/decap.tcl
lassign $argv kind cell pex corner out stated
proc fail {msg {rc 1}} { global kind cell corner; puts "DC $kind $cell $corner: FAIL $msg"; exit $rc }
if {[llength $argv] < 5 || [llength $argv] > 6 || $kind ni {tap fill decap antenna}} {
    puts "usage: tclsh flow/dccheck.tcl tap|fill|decap|antenna CELL PEX.spice CORNER OUTDIR \[STATED.decap\]"; exit 2
}
if {[catch {spice::corner $corner} e]} { fail $e 2 }
if {![file readable $pex]} { fail "cannot read $pex" 2 }
file mkdir $out
lassign [spice::corner $corner] lib vdd temp
set f [open $pex]; set net [read $f]; close $f
if {[catch {spice::pins $pex $cell} pins]} { fail $pins 2 }
# the elements of the cell's subckt: {name kind nodes model}, continuation lines joined
proc elements {net cell} {
    set in 0; set lines {}
    foreach line [split $net \n] {
        set tok [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $tok 0] .subckt] && [lindex $tok 1] eq $cell} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} { lset lines end "[lindex $lines end] $rest"; continue }
        if {[regexp {^\s*(\*|$)} $line]} continue
        lappend lines $line
    }
    set el {}
    foreach line $lines {
        set tok [regexp -all -inline {\S+} $line]
        set name [lindex $tok 0]; set k [string toupper [string index $name 0]]
        if {$k eq "X"} {
            set args [lrange $tok 1 end]; set i [lsearch -regexp $args =]
            if {$i < 0} { set i [llength $args] }
            lappend el [list $name X [lrange $args 0 $i-2] [lindex $args $i-1]]
        } else {
            lappend el [list $name $k [lrange $tok 1 2] [lindex $tok 3]]
        }
    }
    return $el
}
set want [expr {$kind eq "antenna" ? {A VDD VSS} : {VDD VSS}}]
if {[lsort $pins] ne $want} { fail "ports are '$pins', expected $want (short or missing rail)" }
set nodes {}
foreach line [split $net \n] {
    if {[regexp -nocase {^[cx]\S*\s+(\S+)\s+(\S+)} $line -> a b]} { lappend nodes $a $b }
}
set nodes [lsort -unique $nodes]
set ndev [llength [regexp -all -inline -line -nocase {^x\S*\s} $net]]
switch $kind {
    tap {
        set extra [lsearch -all -inline -not -regexp $nodes {^(VDD|VSS)$}]
        if {$ndev} { fail "tap holds $ndev device(s)" }
        if {[llength $extra]} { fail "untied node(s): $extra (NWell or substrate not tied)" }
        puts "DC tap $cell: NWell tied to VDD, substrate tied to VSS, no other node"
    }
    fill {
        # every reason is reported, in one line
        set why {}
        set devs {}; set extra {}
        foreach e [elements $net $cell] {
            lassign $e name k nn model
            if {$k ne "C"} { lappend devs [string trim "$name $model"] }
            foreach n $nn { if {$n ni {VDD VSS}} { lappend extra $n } }
        }
        set extra [lsort -unique $extra]
        if {[llength $devs]} { lappend why "fill holds [llength $devs] device(s): [join $devs {, }]" }
        if {[llength $extra]} { lappend why "node(s) other than VDD/VSS: [join $extra {, }]" }
        set d "* fill dc\n[spice::header $corner].include [file normalize $pex]\nVDD VDD 0 $vdd\nVSS VSS 0 0\nX1 $pins $cell\n.op\n.control\nop\nprint -i(vdd)\n.endc\n.end\n"
        set fd [open $out/dc_$corner.sp w]; puts $fd $d; close $fd
        spice::run $out dc_$corner.sp
        set fd [open $out/dc_$corner.log]; set log [read $fd]; close $fd
        if {![regexp {\-i\(vdd\)\s*=\s*([-+0-9.eE]+)} $log -> i]} {
            lappend why "no DC result (see $out/dc_$corner.log)"
        } elseif {abs($i) >= 1e-12} { lappend why "supply current [format %.3g $i] A at VDD = $vdd V (a DC path between the rails)" }
        if {[llength $why]} { fail [join $why "; "] }
        puts "DC fill $cell $corner: no device, no node but VDD/VSS, VDD/VSS distinct, I=[format %.2g $i] A"
    }
    antenna {
        set devs [regexp -all -inline -line -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s.*$} $net]
        if {[llength $devs] != 4} { fail "[expr {[llength $devs]/4}] device(s), expected one dantenna" }
        lassign $devs - an ca model
        if {$model ne "dantenna" || $an ne "VSS" || $ca ne "A"} { fail "device is '$model $an $ca', expected dantenna VSS A (diode missing or misconnected)" }
        set dio [string map {mos_ dio_} $lib]
        set d "* antenna dc\n[spice::header $corner].lib cornerDIO.lib $dio\n.include [file normalize $pex]\n"
        append d "VDD VDD 0 $vdd\nVSS VSS 0 0\nVA A 0 $vdd\nX1 $pins $cell\n.control\nop\nlet irev = -i(va)\nprint irev\n"
        append d "alter VA dc=0\n.endc\n.end\n"
        set fd [open $out/ant_rev_$corner.sp w]; puts $fd $d; close $fd
        set r1 [spice::run $out ant_rev_$corner.sp]
        set d "* antenna forward\n[spice::header $corner].lib cornerDIO.lib $dio\n.include [file normalize $pex]\n"
        append d "VDD VDD 0 $vdd\nVSS VSS 0 0\nVA A 0 -1.0\nX1 $pins $cell\n.control\nop\nlet ifwd = i(va)\nprint ifwd\n.endc\n.end\n"
        set fd [open $out/ant_fwd_$corner.sp w]; puts $fd $d; close $fd
        set r2 [spice::run $out ant_fwd_$corner.sp]
        if {![dict exists $r1 irev] || ![dict exists $r2 ifwd]} { fail "no DC result (see $out)" }
        set irev [dict get $r1 irev]; set ifw [dict get $r2 ifwd]
        set rep "reverse leakage at A=$vdd V [format %.3g $irev] A, forward current at A=-1 V [format %.3g $ifw] A"
        set fd [open $out/ant_$corner.txt w]; puts $fd $rep; close $fd
        if {$irev < 0 || $irev >= 1e-8} { fail "reverse leakage too large or of the wrong sign: $rep" }
        if {$ifw < 1e-6 || $ifw < 1e3*$irev} { fail "no forward clamp: $rep" }
        puts "DC antenna $cell $corner: $rep"
    }
    decap {
        set why {}
        if {$stated eq ""} { set stated [file dirname [file normalize [info script]]]/../cells/$cell/$cell.decap }
        if {[catch {decap::stated $stated} st]} { fail $st 2 }
        set tol [dict get $st tol_pct]
        if {![dict exists $st $corner]} { fail "[file normalize $stated] states no value for corner $corner" 2 }
        set cst [dict get $st $corner]
        # every device on: nMOS gate at VDD over a VSS channel and body, pMOS gate at VSS over VDD
        set el [elements $net $cell]; set area 0.0; set ndev 0
        set on {sg13_hv_nmos {VSS VDD VSS VSS} sg13_hv_pmos {VDD VSS VDD VDD}}
        foreach e $el {
            lassign $e name k nn model
            foreach n $nn { if {$n ni {VDD VSS}} { lappend extra $n } }
            if {$k eq "C"} continue
            incr ndev
            if {$k ne "X" || ![dict exists $on $model]} { lappend why "device $name ($model) is not a thick-oxide MOS"; continue }
            if {$nn ne [dict get $on $model]} { dict lappend off "$model d g s b = [join $nn { }], expected [join [dict get $on $model] { }]" $name }
            if {[regexp {\sw=([0-9.]+)u\s+l=([0-9.]+)u} [regexp -inline -nocase -line "^$name\\s.*$" $net] -> w l]} {
                set area [expr {$area + $w*$l}]
            }
        }
        if {[info exists off]} { dict for {b names} $off { lappend why "not biased on: [join $names {, }] ($b)" } }
        if {!$ndev} { lappend why "no device" }
        if {[info exists extra]} { lappend why "node(s) other than VDD/VSS: [join [lsort -unique $extra] {, }]" }
        set d "* decap\n[spice::header $corner].include [file normalize $pex]\nVDD VDD 0 DC $vdd AC 1\nVSS VSS 0 0\nX1 $pins $cell\n.control\nac lin 1 1meg 1meg\nlet cap = -imag(i(vdd))/(2*3.14159265*1e6)\nprint cap\nop\nlet leak = -i(vdd)\nprint leak\n.endc\n.end\n"
        set fd [open $out/decap_$corner.sp w]; puts $fd $d; close $fd
        set res [spice::run $out decap_$corner.sp]
        if {![dict exists $res cap] || ![dict exists $res leak]} { lappend why "no AC/DC result (see $out/decap_$corner.log)"; fail [join $why "; "] }
        set c [expr {[dict get $res cap]*1e15}]; set lk [dict get $res leak]
        set cox 4.67 ;# fF/um2, tox 7.4 nm (sg13_hv, kit model cards): for the record, not a limit
        set rep "C=[format %.2f $c] fF (stated [format %g $cst] fF +-[format %g $tol] %: [format %+.2f [expr {100.0*($c-$cst)/$cst}]] %; gate area [format %.3f $area] um2, Cox x area [format %.2f [expr {$cox*$area}]] fF), leakage [format %.3g $lk] A"
        set fd [open $out/decap_$corner.txt w]; puts $fd $rep; close $fd
        set g [decap::gate $c $cst $tol]
        if {$g ne "ok"} { lappend why $g }
        if {abs($lk) >= 1e-9} { lappend why "leakage [format %.3g $lk] A (limit 1 nA)" }
        if {[llength $why]} { fail "[join $why {; }]: $rep" }
        puts "DC decap $cell $corner: $rep"
    }
}
