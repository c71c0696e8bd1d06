# Rise/fall balance of a clock cell (issue 14: CTS buffers and inverters), post-extraction.
# usage: tclsh flow/clkbal.tcl CELL PEX.spice CORNER LIMIT_PCT OUTDIR
# Bench as flow/fo4.tcl: 100 ps ramp -> CELL (shaping, loaded by four) -> DUT -> four CELL,
# each loaded by four (FO4 of the cell itself); 50 %-50 %. tpLH / tpHL are the DUT delays to its
# rising / falling output (the input edge is whichever causes it: inverter or buffer), tr / tf
# the 20-80 % output transitions. Balance = |tpLH - tpHL| / mean; the check fails above
# LIMIT_PCT (the cell's stated limit, cells/<cell>/<cell>.clk). Writes OUTDIR/clkbal_CORNER.txt.
source [file dirname [info script]]/spice.tcl
source [file dirname [info script]]/../char/common.tcl
# ---- the balance and its verdict (tests/gates.tcl calls them with numbers) ----
namespace eval clkbal {}
# balance in % of the mean delay
proc clkbal::balance {tplh tphl} { expr {100.0*abs($tplh-$tphl)/(($tplh+$tphl)/2.0)} }
# 1 when the balance (%) is within the cell's limit (%)
proc clkbal::ok {bal limit} { expr {$bal <= $limit} }
if {[info exists ::gates_only]} return
if {[llength $argv] != 5} { puts stderr "usage: tclsh clkbal.tcl CELL PEX.spice CORNER LIMIT_PCT OUTDIR"; exit 2 }
lassign $argv cell pex corner limit out
if {![file readable $pex]} { puts stderr "clkbal: cannot read $pex"; exit 2 }
if {![string is double -strict $limit] || $limit <= 0} { puts stderr "clkbal: bad limit '$limit'"; exit 2 }
if {[catch {spice::corner $corner} e]} { puts stderr "clkbal: $e"; exit 2 }
proc fail {msg} { global cell corner; puts "CLKBAL $cell $corner: FAIL $msg"; exit 1 }
file mkdir $out
lassign [spice::corner $corner] lib vdd temp
set pins [spice::pins $pex $cell]
if {[lsort $pins] ne {A VDD VSS Y}} { fail "pins '$pins', expected A Y VDD VSS" }
# the DUT is the extracted netlist as it is; the shaping stage and the 20 load cells are the
# same netlist with parallel fingers merged (char::reduce, as the Liberty tables), subcircuit
# <cell>_red: a load presents the same gate and wiring capacitance, at a fraction of the
# devices (clkbuf_hv_8: 21 x 60 devices otherwise; 174 s at two corners)
proc inst {name a y {sub ""}} {
    set p {}
    foreach q $::pins { lappend p [dict get [dict create A $a Y $y VDD VDD VSS VSS] $q] }
    return "$name $p $::cell$sub\n"
}
lassign [char::reduce $pex $cell] red
set red [regsub -all -nocase -line "^(\\.subckt\\s+|\\.ends\\s+)$cell\\M" $red "\\1${cell}_red"]
if {![regexp -nocase -line "^\\.subckt\\s+${cell}_red\\s" $red]} { fail "no reduced subcircuit ${cell}_red" }
char::writefile $out/${cell}_red.spice $red
set d "* clock balance $cell $corner\n[spice::header $corner].include [file normalize $pex]\n.include [file normalize $out/${cell}_red.spice]\n"
append d "VDD VDD 0 $vdd\nVSS VSS 0 0\nVIN in 0 PWL(0 0 1n 0 1.1n $vdd 6n $vdd 6.1n 0)\n"
append d [inst XS in a _red]
foreach i {1 2 3} { append d [inst XSL$i a sl$i _red] }
append d [inst XDUT a y]
foreach i {1 2 3 4} { append d [inst XL$i y l$i _red] }
foreach i {1 2 3 4} { foreach j {1 2 3 4} { append d [inst XLL$i$j l$i ll$i$j _red] } }
set h [expr {$vdd/2.0}]; set lo [expr {0.2*$vdd}]; set hi [expr {0.8*$vdd}]
append d ".tran 2p 11n\n"
# the DUT input edge of each output edge: the first (rising) input edge at 1 ns makes the
# output fall for an inverter and rise for a buffer; measure both input edges and both output edges
append d ".meas tran ta_r when v(a)=$h rise=1\n.meas tran ta_f when v(a)=$h fall=1\n"
append d ".meas tran ty_r when v(y)=$h rise=1\n.meas tran ty_f when v(y)=$h fall=1\n"
append d ".meas tran tr trig v(y) val=$lo rise=1 targ v(y) val=$hi rise=1\n"
append d ".meas tran tf trig v(y) val=$hi fall=1 targ v(y) val=$lo fall=1\n.end\n"
set fd [open $out/clkbal_$corner.sp w]; puts $fd $d; close $fd
set r [spice::run $out clkbal_$corner.sp]
foreach k {ta_r ta_f ty_r ty_f tr tf} { if {![dict exists $r $k]} { fail "no result $k (see $out/clkbal_$corner.log)" } }
# pair each output edge with the input edge just before it
proc before {t} {
    global r
    set c [lsort -real -decreasing [lmap k {ta_r ta_f} { set v [dict get $r $k]; if {$v < $t} { set v } else continue }]]
    if {![llength $c]} { fail "output edge at $t before any input edge" }
    return [lindex $c 0]
}
set tplh [expr {[dict get $r ty_r] - [before [dict get $r ty_r]]}]
set tphl [expr {[dict get $r ty_f] - [before [dict get $r ty_f]]}]
set bal [clkbal::balance $tplh $tphl]
set rep [format "tpLH %.1f ps, tpHL %.1f ps, balance %.1f %% (limit %g %%); tr %.1f ps, tf %.1f ps (FO4 of itself)" \
    [expr {$tplh*1e12}] [expr {$tphl*1e12}] $bal $limit [expr {[dict get $r tr]*1e12}] [expr {[dict get $r tf]*1e12}]]
set fd [open $out/clkbal_$corner.txt w]; puts $fd $rep; close $fd
if {![clkbal::ok $bal $limit]} { fail $rep }
puts "CLKBAL $cell $corner: $rep"
