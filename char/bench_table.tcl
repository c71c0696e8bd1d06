# Benchmark table of issue 4: docs/benchmarks.md, generated (make docs/benchmarks.md).
#   tclsh char/bench_table.tcl OUT.md [WORKDIR]
# Every number is read from the Liberty files by OpenSTA (char/sta.tcl): area and pin
# capacitance with get_property, delays by report_dcalc (OpenSTA's table interpolation),
# energy by report_power. Ours: lib/ (committed typ Liberty); the kit's: its typ 1.2 V Liberty.
source [file dirname [info script]]/sta.tcl
lassign $argv out work
if {$out eq ""} { char::die "usage: bench_table.tcl OUT.md \[WORKDIR\]" }
set root $char::root
if {$work eq ""} { set work $root/build/benchtable }
set mylib $root/lib/[char::libbase typ].lib
set klib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set slew $char::ds_slew
set period 100e-9 ;# sta::points: one input edge per 100 ns clock period
set fanout 4
set kitcells {sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16
              sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16
              sg13g2_mux2_1 sg13g2_mux2_2 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1}
set aim 1.5

# area and pins (name direction capacitance) of CELLS in LIB, from OpenSTA
proc libinfo {dir lib cells} {
    set ln [sta::libname $lib]
    set s "read_liberty [file normalize $lib]\n"
    append s "foreach c {$cells} {\n  set lc \[get_lib_cells $ln/\$c\]\n  if {\$lc eq \"\"} { puts \"@@ \$c missing\"; continue }\n"
    append s "  puts \"@@ \$c area \[get_property \$lc area\]\"\n"
    append s "  foreach p \[get_lib_pins -of_objects \$lc\] { puts \"@@ \$c pin \[get_property \$p name\] \[get_property \$p direction\] \[get_property \$p capacitance\]\" }\n}\n"
    set o [sta::run $dir $s]
    set r {}
    foreach line [split $o \n] {
        if {![string match "@@ *" $line]} continue
        set w [lrange $line 1 end]
        switch [lindex $w 1] {
            missing { error "cell [lindex $w 0] not in $lib" }
            area { dict set r [lindex $w 0] area [lindex $w 2] }
            pin { dict set r [lindex $w 0] pins [lindex $w 2] [lrange $w 3 4] }
        }
    }
    foreach c $cells { if {![dict exists $r $c area]} { error "no area for $c from $lib" } }
    return $r
}
proc ins {info c} {
    if {![dict exists $info $c pins]} { return {} }
    set l {}
    dict for {p v} [dict get $info $c pins] { if {[lindex $v 0] eq "input"} { lappend l $p } }
    return [lsort $l]
}
proc outs {info c} {
    if {![dict exists $info $c pins]} { return {} }
    set l {}
    dict for {p v} [dict get $info $c pins] { if {[lindex $v 0] eq "output"} { lappend l $p } }
    return [lsort $l]
}
proc cap {info c p} { lindex [dict get $info $c pins $p] 1 }

set cells [lsort -dictionary [char::cells]]
set MI [libinfo $work/info_my $mylib $cells]
set KI [libinfo $work/info_kit $klib $kitcells]

# FO4 points: every arc of every logic cell, load = 4 x Cin of the arc's input pin
set mpts {}; set mmeta {}
foreach c $cells {
    if {[char::kind $c] ne "logic"} continue
    set ai 0
    foreach a [char::arcs [char::tt $c]] {
        set l [expr {$fanout*[cap $MI $c [dict get $a in]]}]
        lappend mpts [sta::arcpoint $c $ai $slew $l]; lappend mmeta [list $c $ai]
        incr ai
    }
}
# kit: one arc per input to the single output; side inputs as in our cell of that function
proc sides {func in} {
    if {$func ne "mux2"} { return {} }
    set p [sta::arcpoint dotaper_mux2_hv [lsearch -exact [lmap a [char::arcs [char::tt dotaper_mux2_hv]] { dict get $a in }] $in] 0.1 0.01]
    expr {[dict exists $p side] ? [dict get $p side] : {}}
}
proc func {c} { regsub {^(dotaper|sg13g2)_} $c {} n; regsub {(_hv)?(_[0-9]+)?$} $n {} n; regsub {^dlygate4sd[0-9]} $n dlygate n; return $n }
set kpts {}; set kmeta {}
foreach c $kitcells {
    set o [outs $KI $c]
    if {[llength $o] != 1} { error "$c: expected one output, got $o" }
    foreach p [ins $KI $c] {
        set pt [dict create cell $c ins [ins $KI $c] outs $o in $p out $o slew $slew load [expr {$fanout*[cap $KI $c $p]}]]
        set sd [sides [func $c] $p]
        if {[llength $sd]} { dict set pt side $sd }
        lappend kpts $pt; lappend kmeta [list $c $p]
    }
}
set MR [sta::points $work/fo4_my $mylib [sta::libname $mylib] $mpts]
set KR [sta::points $work/fo4_kit $klib [sta::libname $klib] $kpts]

# per cell: worst arc by mean delay -> dict arc rise fall mean energy load
proc fold {pts res} {
    set F {}
    foreach p $pts r $res {
        set c [dict get $p cell]
        set m [expr {([dict get $r cell_rise]+[dict get $r cell_fall])/2.0}]
        set e [expr {([dict get $r internal]+[dict get $r switching])*$::period}]
        if {![dict exists $F $c] || $m > [dict get $F $c mean]} {
            dict set F $c [dict create arc "[dict get $p in]->[dict get $p out]" rise [dict get $r cell_rise] fall [dict get $r cell_fall] mean $m energy $e load [dict get $p load]]
        }
    }
    return $F
}
set MF [fold $mpts $MR]
set KF [fold $kpts $KR]

# fixed loads (issue 13, item 7): every arc of every logic cell of ours and of the kit cells at
# 20 fF and 100 fF, input slew as above
set fixed {0.020 0.100}
set fpts {}; set kfpts {}
foreach L $fixed {
    foreach p $mpts { lappend fpts [dict replace $p load $L] }
    foreach p $kpts { lappend kfpts [dict replace $p load $L] }
}
set FR [sta::points $work/fixed_my $mylib [sta::libname $mylib] $fpts]
set KFR [sta::points $work/fixed_kit $klib [sta::libname $klib] $kfpts]
# per cell and load: worst arc, and every arc by name (the competitor's figure is for one arc)
proc foldl {pts res} {
    set F {}
    foreach p $pts r $res {
        set c [dict get $p cell]; set L [dict get $p load]; set arc "[dict get $p in]->[dict get $p out]"
        set m [expr {([dict get $r cell_rise]+[dict get $r cell_fall])/2.0}]
        set e [expr {([dict get $r internal]+[dict get $r switching])*$::period}]
        dict set F $c $L arcs $arc [list $m $e]
        if {![dict exists $F $c $L worst] || $m > [lindex [dict get $F $c $L worst] 1]} { dict set F $c $L worst [list $arc $m $e] }
    }
    return $F
}
set FF [foldl $fpts $FR]
set KFF [foldl $kfpts $KFR]
# the nearest open thick-oxide library (ChipDesign-BV sg13g2_stdcell_hv): its delay at 20 fF from
# spec/notes/anchors.md (the committed copy of ../shared/notes/anchors.md, make shared-sync; read at build time; its table: function | area | Cin | delay @20 fF D / C / K | ...)
set anchors [file normalize $root/spec/notes/anchors.md]
if {![file readable $anchors]} { char::die "cannot read $anchors (the competitor's figures)" }
set comp {}
foreach line [split [char::readfile $anchors] \n] {
    set f [lmap x [split $line |] { string trim $x }]
    if {[llength $f] < 6} continue
    set fn [lindex $f 1]; set d20 [lindex $f 4]
    if {![regexp {^[0-9.]+ / ([0-9.]+) / [0-9.]+$} $d20 -> cval]} continue
    switch -regexp -matchvar mv -- $fn {
        {^(inv|buf) ([0-9]+)$} { dict set comp dotaper_[lindex $mv 1]_hv_[lindex $mv 2] [list A->Y $cval] }
        {^mux2 \(S->Y\)$} { dict set comp dotaper_mux2_hv [list S->Y $cval] }
        {^dly_hv_1 } { dict set comp dotaper_dly_hv_1 [list A->Y $cval] }
    }
}
if {[dict size $comp] == 0} { char::die "no competitor delay rows found in $anchors" }

proc ps {x} { format %.1f [expr {$x*1000}] }
proc ff {x} { format %.2f [expr {$x*1000}] }
proc fj {x} { format %.2f [expr {$x*1e15}] }
proc um2 {x} { format %.2f $x }
proc rat {a b} { format %.2f [expr {double($a)/$b}] }
proc cinlist {info c} { join [lmap p [ins $info $c] { expr {"$p [ff [cap $info $c $p]]"} }] ", " }

set o "# Benchmarks: thick-oxide Dotaper cells against the kit's 1.2 V cells (typ)\n\n"
append o "Generated by `make docs/benchmarks.md` (char/bench_table.tcl); do not edit. Every number is read\n"
append o "by OpenSTA from the Liberty files: ours `lib/[file tail $mylib]` (3.3 V, 25 C, sg13_hv thick-oxide devices),\n"
append o "the kit's `[file tail $klib]` (1.2 V, 25 C, sg13_lv thin-oxide devices).\n\n"
append o "Definitions:\n\n"
append o "- **area**: Liberty cell area (um2), `get_property area`.\n"
append o "- **Cin**: Liberty pin capacitance (fF) of each input, `get_property capacitance`.\n"
append o "- **FO4-eq delay**: the cell driving a load of $fanout x the Liberty capacitance of the switching input, input slew $slew ns;\n"
append o "  delay 50 %-50 % from `report_dcalc` (OpenSTA's interpolation of the NLDM tables), the mean of the rising and\n"
append o "  falling output delay. For cells with several arcs the slowest arc (by that mean) is shown and named;\n"
append o "  side inputs of the mux are held as in the first sensitizing vector of our truth table (same for the kit's mux).\n"
append o "- **energy/edge**: (internal + switching power) from `report_power` of the one instance, one input edge per\n"
append o "  100 ns, times 100 ns: Liberty internal energy plus 1/2 C V^2 of the FO4 load at the library's VDD\n"
append o "  (the definition of the datasheets, char/datasheet.tcl), for the same arc and load as the delay.\n"
append o "- **same drive**: the drive number in the name (ours `_N`, the kit's `_N`); dotaper_mux2_hv counts as x1.\n"
append o "  Ours are 3.3 V thick-oxide cells, the kit's 1.2 V thin-oxide cells: equal name, not equal current.\n"
append o "- **aim**: area at most ${aim} x the kit cell of the same function and drive.\n\n"

# pairs
set pairs {}
foreach c $cells {
    set f [func $c]
    if {$f ni {inv buf mux2}} continue
    set k sg13g2_${f}_[char::drive $c]
    lappend pairs [list $c [expr {$k in $kitcells ? $k : ""}]]
}
set met {}; set ar {}; set dr {}; set er {}
set cmp "| our cell | kit cell | area um2 ours / kit | area ratio | Cin fF ours / kit | FO4-eq ps ours / kit | delay ratio | energy fJ ours / kit | energy ratio | area aim (<= ${aim}x) |\n|---|---|---|---|---|---|---|---|---|---|\n"
foreach pr $pairs {
    lassign $pr c k
    if {$k eq ""} {
        append cmp "| $c | (no kit cell of drive x[char::drive $c]) | [um2 [dict get $MI $c area]] / - | - | [cinlist $MI $c] / - | [ps [dict get $MF $c mean]] / - | - | [fj [dict get $MF $c energy]] / - | - | no comparison |\n"
        continue
    }
    set a [expr {[dict get $MI $c area]/[dict get $KI $k area]}]
    set d [expr {[dict get $MF $c mean]/[dict get $KF $k mean]}]
    set e [expr {[dict get $MF $c energy]/[dict get $KF $k energy]}]
    lappend ar $a; lappend dr $d; lappend er $e
    set ok [expr {$a <= $aim ? "met" : "**not met**"}]
    if {$a <= $aim} { lappend met $c }
    append cmp "| $c | $k | [um2 [dict get $MI $c area]] / [um2 [dict get $KI $k area]] | [format %.2f $a] | [cinlist $MI $c] / [cinlist $KI $k] | [ps [dict get $MF $c mean]] / [ps [dict get $KF $k mean]] | [format %.2f $d] | [fj [dict get $MF $c energy]] / [fj [dict get $KF $k energy]] | [format %.2f $e] | $ok |\n"
}
proc mm {l} { set s [lsort -real $l]; format "%.2f to %.2f" [lindex $s 0] [lindex $s end] }
append o "## Headline\n\n"
append o "Over the [llength $ar] matched pairs (inv, buf, mux2 of equal drive number): area ratio ours/kit [mm $ar],\n"
append o "FO4-eq delay ratio [mm $dr], energy-per-edge ratio [mm $er].\n"
append o "Cells meeting the area aim (<= ${aim}x): [expr {[llength $met] ? [join $met {, }] : "none"}] ([llength $met] of [llength $ar]).\n\n"
append o "## inv, buf, mux2 against the kit at equal drive\n\n$cmp"
# kit mux2 cells that no cell of ours is paired with
set paired [lmap pr $pairs { lindex $pr 1 }]
set other [lmap k [lsearch -all -inline -regexp $kitcells {mux2_}] { expr {$k in $paired ? [continue] : $k} }]
foreach k $other {
    append o "\nKit cell without a Dotaper counterpart of that drive: $k, area [um2 [dict get $KI $k area]] um2, Cin [cinlist $KI $k] fF, FO4-eq [ps [dict get $KF $k mean]] ps ([dict get $KF $k arc]), energy [fj [dict get $KF $k energy]] fJ.\n"
}

append o "\n## Delay cells next to the kit's dlygate4sd\n\n| cell | library | area um2 | Cin fF | FO4-eq delay ps (rise / fall / mean) | energy/edge fJ |\n|---|---|---|---|---|---|\n"
foreach c $cells {
    if {[func $c] ni {dly dlygate}} continue
    set r [dict get $MF $c]
    append o "| $c | ours, 3.3 V | [um2 [dict get $MI $c area]] | [cinlist $MI $c] | [ps [dict get $r rise]] / [ps [dict get $r fall]] / [ps [dict get $r mean]] | [fj [dict get $r energy]] |\n"
}
foreach k $kitcells {
    if {[func $k] ne "dlygate"} continue
    set r [dict get $KF $k]
    append o "| $k | kit, 1.2 V | [um2 [dict get $KI $k area]] | [cinlist $KI $k] | [ps [dict get $r rise]] / [ps [dict get $r fall]] / [ps [dict get $r mean]] | [fj [dict get $r energy]] |\n"
}

append o "\n## Fixed loads: 20 fF and 100 fF, and the nearest thick-oxide library\n\n"
append o "FO4 of a cell's own input capacitance says little about buffers and delay cells (buf_hv_16's FO4 load is\n"
append o "[ff [dict get $MF dotaper_buf_hv_16 load]] fF). Here every logic cell drives 20 fF and 100 fF (input slew $slew ns; delay the mean of\n"
append o "rise and fall, energy/edge as above with these loads; the slowest arc at each load, named). Kit: the cell of the same\n"
append o "function and drive, at 1.2 V. C: ChipDesign-BV sg13g2_stdcell_hv (3.3 V thick oxide, 17 tracks), delay at 20 fF\n"
append o "for the function it has, from spec/notes/anchors.md (a copy of ../shared/notes/anchors.md; OpenSTA on its own Liberty, which was characterised on\n"
append o "the schematic netlist: add about 10 % for layout; no internal power, so no energy); ours for the same arc.\n\n"
append o "| cell | arc @20 fF | delay ps @20 fF | energy fJ @20 fF | arc @100 fF | delay ps @100 fF | energy fJ @100 fF | kit cell: delay ps @20 / @100 fF | C @20 fF: ours / C ps (arc) |\n|---|---|---|---|---|---|---|---|---|\n"
foreach c $cells {
    if {![dict exists $FF $c]} continue
    lassign [dict get $FF $c 0.020 worst] a2 d2 e2
    lassign [dict get $FF $c 0.100 worst] a1 d1 e1
    set k [expr {[func $c] in {inv buf mux2} ? "sg13g2_[func $c]_[char::drive $c]" : ""}]
    set kc [expr {$k in $kitcells ? "$k: [ps [lindex [dict get $KFF $k 0.020 worst] 1]] / [ps [lindex [dict get $KFF $k 0.100 worst] 1]]" : "-"}]
    set cc "-"
    if {[dict exists $comp $c]} {
        lassign [dict get $comp $c] carc cval
        set ours [lindex [dict get $FF $c 0.020 arcs $carc] 0]
        set cc "[ps $ours] / [format %.0f $cval] ($carc)"
    }
    append o "| $c | $a2 | [ps $d2] | [fj $e2] | $a1 | [ps $d1] | [fj $e1] | $kc | $cc |\n"
}

append o "\n## Every Dotaper cell (typ)\n\n| cell | kind | area um2 | Cin fF (per input) | FO4 load fF | arc shown | FO4-eq delay ps (rise / fall / mean) | energy/edge fJ |\n|---|---|---|---|---|---|---|---|\n"
foreach c $cells {
    set kind [char::kind $c]
    if {[dict exists $MF $c]} {
        set r [dict get $MF $c]
        append o "| $c | $kind | [um2 [dict get $MI $c area]] | [cinlist $MI $c] | [ff [dict get $r load]] | [dict get $r arc] | [ps [dict get $r rise]] / [ps [dict get $r fall]] / [ps [dict get $r mean]] | [fj [dict get $r energy]] |\n"
    } else {
        set why [expr {$kind eq "logic" ? "no timing arc (constant output)" : ($kind eq "seq" ? "sequential: timing in its datasheet" : "physical cell, no timing")}]
        append o "| $c | $kind | [um2 [dict get $MI $c area]] | [expr {[llength [ins $MI $c]] ? [cinlist $MI $c] : "-"}] | - | $why | - | - |\n"
    }
}
char::writefile $out $o
puts "wrote $out"
