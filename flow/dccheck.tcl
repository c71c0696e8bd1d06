# DC checks for cells without logic, on the extracted netlists.
# usage: tclsh dccheck.tcl tap|fill|decap|antenna CELL PEX.spice CORNER OUTDIR
#  tap  : PEX extracted with a separate substrate name (SUBNAME=SUBFLOAT): the netlist
#         must hold no node but VDD and VSS, i.e. the NWell is tied to VDD and the
#         substrate to VSS by the cell's own ties, and VDD/VSS are distinct ports.
#  fill : no device, VDD and VSS distinct ports, DC supply current < 1 pA at VDD.
#  decap: AC capacitance VDD-VSS at VDD (1 MHz) >= 60 % of Cox x gate area,
#         DC leakage < 1 nA.
#  antenna: ports A VDD VSS; one device, the kit's dantenna from VSS (anode, substrate) to A
#         (cathode); with the kit's diode corner (dio_tt/ss/ff for mos_tt/ss/ff): reverse
#         leakage at A = VDD below 10 nA (into A, i.e. a reverse-biased junction), and forward
#         clamp: A at -1 V draws at least 1 uA from the substrate and 1000 x the reverse leakage
#         (the kit's model is fitted for reverse bias; its series resistance limits forward
#         current to some uA, so the clamp is checked at -1 V, not at a forced current).
source [file dirname [info script]]/spice.tcl
lassign $argv kind cell pex corner out
file mkdir $out
lassign [spice::corner $corner] lib vdd temp
set f [open $pex]; set net [read $f]; close $f
set pins [spice::pins $pex $cell]
proc fail {msg} { global kind cell corner; puts "DC $kind $cell $corner: FAIL $msg"; exit 1 }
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
        if {$ndev} { fail "fill holds $ndev device(s)" }
        set d "* fill dc\n[spice::header $corner].include [file normalize $pex]\nVDD VDD 0 $vdd\nVSS VSS 0 0\nX1 $pins $cell\n.op\n.control\nop\nprint -i(vdd)\n.endc\n.end\n"
        set fd [open $out/dc_$corner.sp w]; puts $fd $d; close $fd
        spice::run $out dc_$corner.sp
        set fd [open $out/dc_$corner.log]; set log [read $fd]; close $fd
        if {![regexp {\-i\(vdd\)\s*=\s*([-+0-9.eE]+)} $log -> i]} { fail "no DC result" }
        if {abs($i) >= 1e-12} { fail "supply current [format %.3g $i] A" }
        puts "DC fill $cell $corner: no device, VDD/VSS distinct, I=[format %.2g $i] A"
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
        set area 0.0
        foreach {- w l m} [regexp -all -inline -nocase -line {^x\S*\s.*?\sw=([0-9.]+)u\s+l=([0-9.]+)u(?:\s+m=(\d+))?} $net] {
            set area [expr {$area + $w*$l*($m eq "" ? 1 : $m)}]
        }
        set cox 4.67 ;# fF/um2, tox 7.4 nm (sg13_hv, kit model cards)
        set d "* decap\n[spice::header $corner].include [file normalize $pex]\nVDD VDD 0 DC $vdd AC 1\nVSS VSS 0 0\nX1 $pins $cell\n.control\nac lin 1 1meg 1meg\nlet cap = -imag(i(vdd))/(2*3.14159265*1e6)\nprint cap\nop\nlet leak = -i(vdd)\nprint leak\n.endc\n.end\n"
        set fd [open $out/decap_$corner.sp w]; puts $fd $d; close $fd
        set res [spice::run $out decap_$corner.sp]
        if {![dict exists $res cap] || ![dict exists $res leak]} { fail "no AC/DC result" }
        set c [expr {[dict get $res cap]*1e15}]; set lk [dict get $res leak]
        set want [expr {0.6*$cox*$area}]
        set rep "C=[format %.2f $c] fF (gate area [format %.3f $area] um2, floor [format %.2f $want] fF), leakage [format %.3g $lk] A"
        set fd [open $out/decap_$corner.txt w]; puts $fd $rep; close $fd
        if {$c < $want} { fail "capacitance too small: $rep" }
        if {abs($lk) >= 1e-9} { fail "leakage too large: $rep" }
        puts "DC decap $cell $corner: $rep"
    }
}
