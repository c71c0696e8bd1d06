# LEF against the cell sources, read with OpenROAD's LEF reader (odb) and OpenSTA.
#   LEF=lib/dotaper_hv.lef LIB=lib/<typ>.lib [CELLS="c1 c2"] openroad -no_init -no_splash -exit char/lefsrc.tcl
# Checks:
#   lef-site SITE   the row SITE of tech/template.tcl exists with CLASS CORE, its SIZE
#                   (site_w BY H) and its SYMMETRY (site_sym)
#   lef-src CELL    MACRO on that SITE, height H, width a whole number of sites, SYMMETRY
#                   macro_sym; its pins are the .cdl subckt pins; each pin's DIRECTION/USE
#                   equals both the one the schematic implies (a pin on a pMOS bulk is
#                   INOUT POWER, on an nMOS bulk INOUT GROUND, else on a drain/source OUTPUT
#                   SIGNAL, else on gates only INPUT SIGNAL) and the Liberty's (OpenSTA:
#                   power, ground, input, output). Cells without devices (fill, tap) are
#                   checked against the Liberty alone.
# One "PASS ..." or "FAIL ..." line per site and per cell; exit 1 if any fails, 2 on bad input.
set root [file normalize [file dirname [info script]]/..]
source $root/tech/template.tcl
source $root/flow/spice.tcl
# ---- the comparisons with the template (tests/gates.tcl calls them with numbers) ----
namespace eval lefsrc { variable eps 1e-6 }   ;# um: LEF and template numbers equal within this
proc same {a b} { expr {abs($a-$b) < $lefsrc::eps} }
# SITE: width w, height h (um), symmetry list sym, class; returns the differences
proc lefsrc::site_errs {w h sym class} {
    set err {}
    if {![same $w $::tpl::site_w] || ![same $h $::tpl::H]} { lappend err "SIZE $w BY $h, template $::tpl::site_w BY $::tpl::H" }
    if {$sym ne $::tpl::site_sym} { lappend err "SYMMETRY [expr {$sym eq {} ? "none" : $sym}], template $::tpl::site_sym" }
    if {$class ne "CORE"} { lappend err "CLASS $class, expected CORE" }
    return $err
}
# MACRO: width w, height h (um), symmetry list sym; returns the differences
proc lefsrc::macro_errs {w h sym} {
    set err {}
    if {![same $h $::tpl::H]} { lappend err "height $h, expected $::tpl::H" }
    set n [expr {round($w/$::tpl::site_w)}]
    if {![same $w [expr {$n*$::tpl::site_w}]]} { lappend err "width $w is not a whole number of $::tpl::site_w sites" }
    if {$sym ne $::tpl::macro_sym} { lappend err "SYMMETRY [expr {$sym eq {} ? "none" : $sym}], expected $::tpl::macro_sym" }
    return $err
}
if {[info exists ::gates_only]} return
proc die {msg} { puts stderr "lefsrc: $msg"; exit 2 }
foreach v {LEF LIB FLOW_HOME} { if {![info exists env($v)]} { die "environment variable $v not set" } }
foreach f [list $env(LEF) $env(LIB)] { if {![file readable $f]} { die "cannot read $f" } }
set tlef $env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
if {![file readable $tlef]} { die "cannot read the kit's tech LEF $tlef" }
read_lef $tlef
read_lef $env(LEF)
read_liberty $env(LIB)
set db [ord::get_db]
set dbu [[$db getTech] getDbUnitsPerMicron]
proc um {x} { global dbu; expr {double($x)/$dbu} }
set libname ""
regexp {library\s*\(\s*"?([A-Za-z0-9_]+)} [read [set fd [open $env(LIB)]] 4000] -> libname; close $fd
set bad 0
set masters {}; set sites {}
foreach lib [$db getLibs] {
    foreach s [$lib getSites] { dict set sites [$s getName] $s }
    foreach m [$lib getMasters] { dict set masters [$m getName] $m }
}

# ---- SITE ----
set sn $::tpl::site_name
if {![dict exists $sites $sn]} { puts "FAIL lef-site $sn: no SITE $sn in $env(LEF)"; set bad 1 } else {
    set s [dict get $sites $sn]
    set sym {}
    if {[$s getSymmetryX]} { lappend sym X }
    if {[$s getSymmetryY]} { lappend sym Y }
    if {[$s getSymmetryR90]} { lappend sym R90 }
    set err [lefsrc::site_errs [um [$s getWidth]] [um [$s getHeight]] $sym [$s getClass]]
    if {[llength $err]} { puts "FAIL lef-site $sn: [join $err {; }]"; set bad 1 } \
    else { puts "PASS lef-site $sn: SIZE $::tpl::site_w BY $::tpl::H, SYMMETRY $::tpl::site_sym, CLASS CORE as the template" }
}

# ---- pins: what the schematic implies ----
# {pin kind}: kind power, ground, output, input; pins on no device are absent
proc cdl_kinds {cell} {
    global root
    set f $root/cells/$cell/$cell.cdl
    set fd [open $f]; set t [read $fd]; close $fd
    set in 0; set k {}
    foreach line [split $t \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp -nocase {^[XM]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)} $line -> d g s b model]} continue
        set pol [expr {[string match -nocase *pmos* $model] ? "power" : "ground"}]
        dict set k $b $pol
        foreach n [list $d $s] { if {![dict exists $k $n]} { dict set k $n output } }
        if {![dict exists $k $g]} { dict set k $g input }
    }
    return $k
}
set want {power {INOUT POWER} ground {INOUT GROUND} output {OUTPUT SIGNAL} input {INPUT SIGNAL}}

# ---- MACROs ----
set cells [expr {[info exists env(CELLS)] && $env(CELLS) ne "" ? $env(CELLS) : [lsort [lmap d [glob -type d $root/cells/*] { file tail $d }]]}]
foreach cell $cells {
    set err {}
    if {![file exists $root/cells/$cell/$cell.cdl]} { die "no schematic cells/$cell/$cell.cdl" }
    if {![dict exists $masters $cell]} { puts "FAIL lef-src $cell: no MACRO $cell in $env(LEF)"; set bad 1; continue }
    set m [dict get $masters $cell]
    set site [$m getSite]
    if {$site eq "NULL" || $site eq ""} { lappend err "no SITE" } elseif {[$site getName] ne $sn} { lappend err "SITE [$site getName], expected $sn" }
    set w [um [$m getWidth]]; set h [um [$m getHeight]]
    set sym {}
    if {[$m getSymmetryX]} { lappend sym X }
    if {[$m getSymmetryY]} { lappend sym Y }
    if {[$m getSymmetryR90]} { lappend sym R90 }
    set err [concat $err [lefsrc::macro_errs $w $h $sym]]
    # pins
    set cdlpins [spice::pins $root/cells/$cell/$cell.cdl $cell]
    set kinds [cdl_kinds $cell]
    set lefpins {}
    foreach t [$m getMTerms] { dict set lefpins [$t getName] [list [$t getIoType] [$t getSigType]] }
    foreach p $cdlpins { if {![dict exists $lefpins $p]} { lappend err "schematic pin $p missing from the LEF" } }
    dict for {p v} $lefpins { if {$p ni $cdlpins} { lappend err "LEF pin $p not in the schematic" } }
    set lc [get_lib_cells -quiet $libname/$cell]
    set libdir {}
    if {$lc eq ""} { lappend err "no cell $cell in $env(LIB)" } else {
        set it [$lc liberty_port_iterator]
        # (the state variables of a sequential cell's ff/latch group, IQ/IQN, are internal ports)
        while {[$it has_next]} { set p [$it next]; if {[sta::liberty_port_direction $p] eq "internal"} continue; dict set libdir [$p name] [sta::liberty_port_direction $p] }
        $it finish
    }
    dict for {p v} $lefpins {
        if {$p ni $cdlpins} continue
        set got [join $v " "]
        if {[dict exists $kinds $p]} {
            set e [join [dict get $want [dict get $kinds $p]] " "]
            if {$got ne $e} { lappend err "pin $p DIRECTION/USE $got, schematic implies $e" }
        } elseif {[llength [dict keys $kinds]]} { lappend err "pin $p on no device of the schematic" }
        if {![dict exists $libdir $p]} { lappend err "pin $p not in the Liberty" } else {
            set ld [dict get $libdir $p]
            if {![dict exists $want $ld]} { lappend err "pin $p: Liberty direction $ld" } \
            elseif {$got ne [join [dict get $want $ld] " "]} { lappend err "pin $p DIRECTION/USE $got, Liberty says $ld" }
        }
    }
    dict for {p d} $libdir { if {![dict exists $lefpins $p]} { lappend err "Liberty pin $p missing from the LEF" } }
    if {[llength $err]} { puts "FAIL lef-src $cell: [join $err {; }]"; set bad 1 } \
    else { puts "PASS lef-src $cell: SITE $sn, [format %g $w] x $h um, SYMMETRY $sym, [dict size $lefpins] pins with DIRECTION/USE as [expr {[dict size $kinds] ? "the schematic and" : "(no devices in the schematic)"}] the Liberty" }
}
exit $bad
