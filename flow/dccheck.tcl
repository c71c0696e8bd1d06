# DC checks for cells without logic, on the extracted netlists.
# usage: tclsh dccheck.tcl tap|fill|decap CELL PEX.spice CORNER OUTDIR
#  tap  : PEX extracted with a separate substrate name (SUBNAME=SUBFLOAT): the netlist
#         must hold no node but VDD and VSS, i.e. the NWell is tied to VDD and the
#         substrate to VSS by the cell's own ties, and VDD/VSS are distinct ports.
#  fill : no device, VDD and VSS distinct ports, DC supply current < 1 pA at VDD.
#  decap: AC capacitance VDD-VSS at VDD (1 MHz) >= 60 % of Cox x gate area,
#         DC leakage < 1 nA.
source [file dirname [info script]]/spice.tcl
lassign $argv kind cell pex corner out
file mkdir $out
lassign [spice::corner $corner] lib vdd temp
set f [open $pex]; set net [read $f]; close $f
set pins [spice::pins $pex $cell]
proc fail {msg} { global kind cell corner; puts "DC $kind $cell $corner: FAIL $msg"; exit 1 }
if {[lsort $pins] ne {VDD VSS}} { fail "ports are '$pins', expected VDD VSS (short or missing rail)" }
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
