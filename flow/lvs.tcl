# LVS of one cell with netgen and the kit's setup; netgen exits 0 on a mismatch,
# so the result is read from its report. usage: tclsh lvs.tcl CELL LAYOUT.spice SCHEM.cdl REPORT [VERILOG...]
# (with VERILOG files: the schematic's port order must also be the order of the cell's module there)
# The report is judged by two procedures that a test can call with a text (source this file:
# its main part runs only when the file is the script tclsh was started with):
#   lvs_verdict TXT                  device cells: the problems found in netgen's report
#   lvs_nodev_verdict TXT LAY SCH    device-less cells (fill, tap): report, layout and schematic texts
# Both return the list of problems ({} = match).

# a pin that netgen could not pair by name, in a "Subcircuit pins:" table: "**Mismatch**" (pins
# it paired by topology with another name, e.g. two inputs of a NAND swapped) or "(no matching
# pin)"; the pairs as "layout/schematic" (count mismatches of the summary tables are not pins)
proc lvs_pin_mismatches {txt} {
    set out {}; set inpins 0
    foreach line [split $txt \n] {
        if {[regexp {^Subcircuit pins:} $line]} { set inpins 1; continue }
        if {[regexp {^(Subcircuit summary:|Cell pin lists|Device classes|Final result:)} $line]} { set inpins 0 }
        if {!$inpins || ![regexp {\*\*Mismatch\*\*|\(no matching pin\)} $line]} continue
        if {[regexp {^(.*?)\|(.*)$} $line -> l s]} {
            regsub -all {\*\*Mismatch\*\*|\s+$|^\s+} $l {} l
            regsub -all {\*\*Mismatch\*\*} $s {} s
            lappend out "[string trim $l]/[string trim $s]"
        } else { lappend out [string trim $line] }
    }
    return $out
}

proc lvs_verdict {txt} {
    set bad {}
    if {![regexp -line {^Final result: Circuits match uniquely\.\s*$} $txt]} { lappend bad "netlists do not match" }
    if {[regexp {property errors|Property errors} $txt]} { lappend bad "property (W/L/m) errors" }
    if {[regexp {Netlists do not match} $txt]} { lappend bad "topology mismatch" }
    set mm [lvs_pin_mismatches $txt]
    if {[llength $mm]} {
        lappend bad "pin mismatch (layout/schematic: [join $mm {, }])"
    } elseif {[regexp {pins? (?:do not|don't) match|Cells have no pins in common|failed pin matching} $txt]} {
        lappend bad "pin mismatch"
    }
    return [lsort -unique $bad]
}

# pins of the first .subckt line of a SPICE text (continuation lines joined), sorted
proc lvs_subckt_pins {txt} {
    regsub -all {\n\+} $txt { } txt
    if {![regexp -line -nocase {^\.subckt\s+\S+(.*)$} $txt -> p]} { return {} }
    return [lsort [regexp -all -inline {\S+} $p]]
}

proc lvs_nodev_verdict {txt ltxt stxt} {
    # device-less cell (fill, tap): netgen only compares pins; also demand no device in the layout
    set bad {}
    if {[regexp -line {^[XMxm]\S*\s} $ltxt]} { lappend bad "layout has devices, schematic has none" }
    # (and the other way round: a schematic with devices against a layout without any)
    if {[regexp -line {^[XMDxmd]\S*\s} $stxt]} { lappend bad "schematic has devices, layout has none" }
    if {![regexp {Cell pin lists are equivalent} $txt]} { lappend bad "pin mismatch" }
    # netgen calls the lists equivalent even with a "(no matching pin)" row: compare the pins too
    set mm [lvs_pin_mismatches $txt]
    if {[llength $mm]} { lappend bad "pin mismatch (layout/schematic: [join $mm {, }])" }
    set lp [lvs_subckt_pins $ltxt]; set sp [lvs_subckt_pins $stxt]
    if {$lp ne $sp} { lappend bad "pins differ: layout {$lp}, schematic {$sp}" }
    return $bad
}

# the schematic's port order against the order the cell's other views state (issue 43: netgen and
# the kit's deck pair pins by name, so a .subckt line with two ports swapped matched both, while a
# netlister instantiates lib/dotaper_hv.cdl by position): the ports of module CELL in a Verilog text,
# in declaration order, the USE_POWER_PINS variant ({} when there is no such module)
proc lvs_verilog_ports {vtxt cell} {
    set i [string first "module ${cell} (" $vtxt]
    if {$i < 0} { set i [string first "module ${cell}(" $vtxt] }
    if {$i < 0} { return {} }
    set j [string first ");" $vtxt $i]
    set h [string range $vtxt [expr {[string first ( $vtxt $i] + 1}] [expr {$j - 1}]]
    regsub -all -line {^\s*`\S+.*$} $h { } h
    regsub -all {\m(input|output|inout|wire|reg)\M} $h { } h
    return [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $h]
}
# the ports of the first .subckt line of a SPICE text, in order (continuation lines joined)
proc lvs_subckt_order {txt} {
    regsub -all {\n\+} $txt { } txt
    if {![regexp -line -nocase {^\.subckt\s+\S+(.*)$} $txt -> p]} { return {} }
    return [regexp -all -inline {[^\s=]+(?=\s|$)} [regsub -all {\S+=\S+} $p {}]]
}
# {} when the schematic's port order is the stated one, else the problem
proc lvs_port_order {sports vports} {
    if {![llength $vports]} { return "no Verilog module states the port order" }
    if {$sports ne $vports} { return "port order of the schematic's .subckt ($sports) is not the order the Verilog model states ($vports)" }
    return ""
}

if {[info script] ne $::argv0} return
if {[llength $argv] < 4} { puts stderr "usage: tclsh lvs.tcl CELL LAYOUT.spice SCHEM.cdl REPORT \[VERILOG...\]"; exit 2 }
lassign $argv cell lay sch rpt
set vfiles [lrange $argv 4 end]
foreach f [concat [list $lay $sch] $vfiles] { if {![file readable $f]} { puts stderr "lvs.tcl: cannot read $f"; exit 2 } }
# the port order (with VERILOG files given: the stamps of the build, the damage cases of issue 43)
set portbad {}
if {[llength $vfiles]} {
    set vp {}
    foreach f $vfiles { set fd [open $f]; set vp [lvs_verilog_ports [read $fd] $cell]; close $fd; if {[llength $vp]} break }
    set fd [open $sch]; set sp [lvs_subckt_order [read $fd]]; close $fd
    set e [lvs_port_order $sp $vp]
    if {$e ne ""} { set portbad [list $e] }
}
set setup $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
# the CDL writes MOS as M-cards (kit form); netgen gets the X-card copy Magic's extraction matches
if {[catch {exec tclsh [file dirname [info script]]/cdl_mcards.tcl -netgen $sch $rpt.cdl} e]} { puts "LVS $cell: FAIL $e"; exit 1 }
catch {exec netgen -batch lvs "$lay $cell" "$rpt.cdl $cell" $setup $rpt >& $rpt.log}
if {![file readable $rpt]} { puts "LVS $cell: FAIL netgen wrote no report (see $rpt.log)"; exit 1 }
set f [open $rpt]; set txt [read $f]; close $f
if {[regexp {has no elements and/or nodes} $txt]} {
    set lf [open $lay]; set ltxt [read $lf]; close $lf
    set sf [open $rpt.cdl]; set stxt [read $sf]; close $sf
    set bad [concat [lvs_nodev_verdict $txt $ltxt $stxt] $portbad]
    if {[llength $bad]} { puts "LVS $cell: FAIL [join $bad {; }] (see $rpt)"; exit 1 }
    puts "LVS $cell: match (no devices; pins equivalent)"
    exit 0
}
set bad [concat [lvs_verdict $txt] $portbad]
if {[llength $bad]} {
    puts "LVS $cell: FAIL [join $bad {; }] (see $rpt)"
    exit 1
}
puts "LVS $cell: match"
