# One-page datasheets, generated: docs/datasheets/<cell>.md.
#   tclsh char/datasheet.tcl OUTDIR NOTESDIR CELL...
# Numbers come from the Liberty files in build/lib (read by OpenSTA: table
# interpolation, pin capacitance, area, power) and from the bench data in build/char
# (leakage per state, peak supply current). dotaper_inv_hv_1 also gets the kit's
# sg13g2_inv_1 (1.2 V, the kit's typ Liberty read by OpenSTA), its own FO4 delay
# (flow/fo4.tcl on the extracted cell) and the thick-oxide inverter measured in
# NOTESDIR/kit-baseline.md section 3.1 (row hv_tt), parsed from that file.
source [file dirname [info script]]/sta.tcl
source [file dirname [info script]]/seqbench.tcl
source [file dirname [info script]]/../flow/fo4.tcl
source [file dirname [info script]]/../flow/decap.tcl
lassign $argv outdir notes
set cells [lrange $argv 2 end]
if {$notes eq "" || ![llength $cells]} { char::die "usage: datasheet.tcl OUTDIR NOTESDIR CELL..." }
set root $char::root
set corners {typ slow}
set dsl $char::ds_slew
set pk_load_idx 5

proc ps {x} { format %.1f [expr {$x*1000}] }
proc ff {x} { format %.2f [expr {$x*1000}] }
proc libfile {k} { return $::root/build/lib/[char::libbase $k].lib }
proc dat {k c} { string trim [char::readfile $::root/build/char/$k/$c.dat] }
# leakage (pW) per state of a cell in a Liberty file: {when value ...} and cell value
proc lib_leak {k c} {
    set t [char::readfile [libfile $k]]
    set s [string first "  cell ($c) \{" $t]
    set e [string first "\n  cell (" $t [expr {$s+1}]]
    if {$e < 0} { set e end }
    set seg [string range $t $s $e]
    regexp {cell_leakage_power : ([-0-9.eE+]+);} $seg -> tot
    set st {}
    foreach {- v w} [regexp -all -inline {value : ([-0-9.eE+]+);\s*when : "([^"]*)";} $seg] { lappend st $w $v }
    return [list $tot $st]
}

# table row of a Markdown table in TEXT whose header contains HEADKEY and whose first
# cell is ROWKEY: dict column-name -> value
# code map of a programmable delay (char/codemap.tcl, build/codemap): delay per code at
# typ and slow, step linearity (DNL, INL in mean steps, on the mean of rise and fall),
# behaviour on a code change
proc codemap {c} {
    set sp [dict get [char::tt $c] when]; set nb [llength $sp]; set N [expr {1 << $nb}]
    set o "\n## Code map (char/codemap.tcl: ngspice on the extracted netlist, 1 ps step; input slew $::char::ds_slew ns, load $::char::cm_load pF)\n\n"
    append o "Structure (cells/$c/$c.cdl): a tapped delay line of [expr {$N-1}] stages (each as dotaper_dly_hv_1) into a tree of [expr {$N-1}] 2:1 muxes\n"
    append o "(each as dotaper_mux2_hv), S0 at the taps, [lindex $sp 0] at the output. Code c selects tap c, so the delay is c stage delays plus $nb mux delays:\n"
    append o "every code adds one equal stage, which fixes the order and keeps the steps near equal (DNL below; the taps carry different loads). The Verilog model (lib/dotaper_hv.v) holds these\n"
    append o "per-code delays in a conditional specify block (typ; slow with +define+DOTAPER_SLOW); CI compares the two within 5 %.\n\n"
    append o "| code [join $sp {}] | [join [lmap k {typ slow} { string cat "$k tpLH ps | $k tpHL ps | $k mean ps | $k DNL | $k INL" }] { | }] |\n|---|[string repeat ---| 10]\n"
    set cols {}
    foreach k {typ slow} {
        set d [string trim [char::readfile $::root/build/codemap/${c}_$k.dat]]
        set m [lmap i [lseq $N] { expr {([dict get $d codes $i r]+[dict get $d codes $i f])/2} }]
        set st [expr {([lindex $m end]-[lindex $m 0])/($N-1)}]
        set rows {}
        for {set i 0} {$i < $N} {incr i} {
            set dnl ""
            if {$i > 0} { set dnl [format %+.3f [expr {([lindex $m $i]-[lindex $m [expr {$i-1}]])/$st - 1}]] }
            set inl [format %+.3f [expr {([lindex $m $i]-[lindex $m 0]-$i*$st)/$st}]]
            lappend rows "[ps [dict get $d codes $i r]] | [ps [dict get $d codes $i f]] | [ps [lindex $m $i]] | $dnl | $inl"
        }
        dict set cols $k $rows
        dict set cols step$k $st
    }
    for {set i 0} {$i < $N} {incr i} {
        set b {}; for {set j [expr {$nb-1}]} {$j >= 0} {incr j -1} { append b [expr {($i >> $j) & 1}] }
        append o "| $b | [lindex [dict get $cols typ] $i] | [lindex [dict get $cols slow] $i] |\n"
    }
    append o "\nMean step: typ [ps [dict get $cols steptyp]] ps, slow [ps [dict get $cols stepslow]] ps. DNL: step to the code minus the mean step, INL: delay minus the\n"
    append o "straight line from code 0 at the mean step, both in mean steps.\n\n"
    append o "Code changes: Y = A for every static code. With A static (every tap at A's level) a code change does not move Y\n"
    append o "(checked for every ordered pair of codes, select bits switching together, A low and A high):\n\n"
    foreach k {typ slow} {
        set g [string trim [char::readfile $::root/build/codemap/glitch_${c}_$k.txt]]
        append o "- $k: worst excursion [format %.1f [expr {[dict get $g worst]*1000}]] mV over [dict get $g pairs] code changes.\n"
    }
    set g [string trim [char::readfile $::root/build/codemap/glitch_${c}_typ.txt]]
    append o "\nWhile an A edge is inside the delay line the taps differ and the mux tree passes whichever tap it selects: a change to a\n"
    append o "shorter code gives one early edge, a change to a longer code can give a runt pulse (typ, [dict get $g fly]).\n"
    append o "Change the code only while A is static for longer than the longest code's delay.\n\n"
    append o "Timing arcs: A->Y once per code (Liberty when/sdf_cond, Verilog if). The Liberty has no S->Y arcs: with the taps\n"
    append o "settled a select edge does not move Y (checked above), so a select-to-output delay exists only in the in-flight case.\n"
    return $o
}
# the delay family next to each other (Liberty, OpenSTA; load index 1 = 8 fF, datasheet slew):
# delay per stage count at typ and slow, every dly/dlygate cell of the datasheet run
proc dlyfamily {c} {
    set l [lindex [char::loads $c] 1]
    set o "\n## Delay family (Liberty, input slew $::dsl ns, load $l pF; docs/family.md has the ngspice figures and the per-stage slope)\n\n"
    append o "| cell | stages | Cin typ fF | typ tpLH / tpHL ps | typ mean ps | slow tpLH / tpHL ps | slow mean ps |\n|---|---|---|---|---|---|---|\n"
    foreach f $::cells {
        if {[char::kind $f] ne "logic" || [char::footprint $f] ni {dly dlygate}} continue
        if {[dict exists [char::tt $f] when]} continue
        set st [expr {[regexp {^dotaper_dly_hv_([0-9]+)$} $f -> n] ? $n : "-"}]
        set row "| [expr {$f eq $c ? "**$f**" : $f}] | $st | [ff [lindex [dict get [dat typ $f] pincap A] 0]] |"
        foreach k {typ slow} {
            set r [dict get $::R $k $f 0 $l]
            append row " [ps [dict get $r cell_rise]] / [ps [dict get $r cell_fall]] | [format %.1f [expr {([dict get $r cell_rise]+[dict get $r cell_fall])*500}]] |"
        }
        append o "$row\n"
    }
    return $o
}
proc lseq {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }
proc mdrow {text headkey rowkey} {
    set head ""
    foreach line [split $text \n] {
        if {[string first $headkey $line] >= 0 && [string match |* $line]} { set head [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]; continue }
        if {$head ne "" && [regexp "^\\|\\s*[string map {_ \\_} $rowkey]\\s*\\|" $line]} {
            set vals [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]
            set r {}; foreach h $head v $vals { dict set r $h $v }
            return $r
        }
    }
    return ""
}
proc kbv {kb k} { expr {[dict exists $kb $k] ? [dict get $kb $k] : "n/a"} }
# dotaper_inv_hv_1 next to the kit's thin-oxide inverter and the thick-oxide references
proc compare {c} {
    global root notes
    set o "\n## Side by side: kit thin-oxide inverter and thick-oxide references\n\n"
    set klib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    set mylib [libfile typ]
    # Cin from each Liberty, then loads: 4x own Cin and a fixed 20 fF; input slew 0.1 ns
    set kp [dict create cell sg13g2_inv_1 ins A outs Y in A out Y slew 0.1 load 0.02]
    set mp [sta::arcpoint $c 0 0.1 0.02]
    set kc [dict get [lindex [sta::points $root/build/datasheets/kit0 $klib [sta::libname $klib] [list $kp]] 0] cin]
    set mc [dict get [lindex [sta::points $root/build/datasheets/my0 $mylib [sta::libname $mylib] [list $mp]] 0] cin]
    set K [sta::points $root/build/datasheets/kit $klib [sta::libname $klib] [list [dict replace $kp load [expr {4*$kc}]] $kp]]
    set M [sta::points $root/build/datasheets/my $mylib [sta::libname $mylib] [list [dict replace $mp load [expr {4*$mc}]] $mp]]
    append o "### From the Liberty files (OpenSTA), typ corners, input slew 0.1 ns\n\n"
    append o "| | $c (this library, [char::libbase typ]) | sg13g2_inv_1 (kit, sg13g2_stdcell_typ_1p20V_25C) |\n|---|---|---|\n"
    append o "| supply | 3.3 V, sg13_hv devices | 1.2 V, sg13_lv devices |\n"
    append o "| area um2 | [format %.3f [dict get [lindex $M 0] area]] | [format %.3f [dict get [lindex $K 0] area]] |\n"
    append o "| Cin fF | [ff $mc] | [ff $kc] |\n"
    foreach i {0 1} lab [list "4 x own Cin" "20 fF"] {
        set m [lindex $M $i]; set k [lindex $K $i]
        set ml [expr {$i ? 0.02 : 4*$mc}]; set kl [expr {$i ? 0.02 : 4*$kc}]
        append o "| load ($lab) fF | [ff $ml] | [ff $kl] |\n"
        append o "| tpLH / tpHL ps, $lab | [ps [dict get $m cell_rise]] / [ps [dict get $m cell_fall]] | [ps [dict get $k cell_rise]] / [ps [dict get $k cell_fall]] |\n"
        append o "| tr / tf ps, $lab | [ps [dict get $m rise_transition]] / [ps [dict get $m fall_transition]] | [ps [dict get $k rise_transition]] / [ps [dict get $k fall_transition]] |\n"
        append o "| energy/edge fJ, $lab | [format %.1f [expr {([dict get $m internal]+[dict get $m switching])*1e-7*1e15}]] | [format %.2f [expr {([dict get $k internal]+[dict get $k switching])*1e-7*1e15}]] |\n"
    }
    append o "| leakage pW (OpenSTA, inputs at duty 0.5) | [format %.3g [expr {[dict get [lindex $M 0] leak]*1e12}]] | [format %.3g [expr {[dict get [lindex $K 0] leak]*1e12}]] |\n"
    # FO4 on the extracted cell (the bench of docs/cells.md) and the thick-oxide references
    lassign [fo4 $c [char::pex $c] typ $root/build/datasheets/fo4] hl lh
    set cdl [char::readfile $root/cells/$c/$c.cdl]
    # M-cards (flow/cdl_mcards.tcl): w is the total of ng fingers; shown per finger
    set dev [lmap {- t w l ng} [regexp -all -inline {(sg13_hv_[np]mos) m=1 w=([0-9.]+)u l=(\S+) ng=(\d+)} $cdl] { expr {"$t w=[format %.6g [expr {$w/$ng}]]u l=$l"} }]
    append o "\n### FO4 (ngspice) next to thick-oxide inverters of the same drive\n\n"
    set kbt [expr {[file readable $notes/kit-baseline.md] ? [char::readfile $notes/kit-baseline.md] : ""}]
    set k45 [mdrow $kbt "FO4 avg ps" hv_Lp045_tt]
    set k40 [mdrow $kbt "FO4 avg ps" hv_tt]
    set an [expr {[file readable $notes/anchors.md] ? [char::readfile $notes/anchors.md] : ""}]
    set aw [expr {[regexp {hv_inv_1 [0-9.]+ um wide \(([0-9.]+) um2\)} $an -> x] ? $x : "n/a"}]
    set af [expr {[regexp {FO4 of hv_inv_1 ([0-9.]+) ps} $an -> x] ? $x : "n/a"}]
    set ac [expr {[regexp {FO4 of hv_inv_1[^\n]*Cin ([0-9.]+) fF} $an -> x] ? $x : "n/a"}]
    set E0 [expr {([dict get [lindex $M 0] internal]+[dict get [lindex $M 0] switching])*1e-7*1e15}]
    append o "| | $c | kit-baseline.md 3.1 hv_Lp045_tt | kit-baseline.md 3.1 hv_tt | hv_inv_1 of sg13g2_stdcell_hv (anchors.md) |\n|---|---|---|---|---|\n"
    append o "| devices | [join $dev {, }] | sg13_hv Wn 1 / Wp 2 um, L 0.45 / 0.45 um | sg13_hv Wn 1 / Wp 2 um, L 0.45 / 0.40 um | sg13_hv, L 0.45 um |\n"
    append o "| netlist | C-extracted layout | schematic | schematic | (library data) |\n"
    append o "| area um2 | [format %.3f [expr {[lindex [char::size $c] 0]*[lindex [char::size $c] 1]}]] | no layout | no layout | $aw |\n"
    append o "| bench | flow/fo4.tcl, mos_tt 3.3 V 25 C | 6-stage FO4 chain, mos_tt 3.3 V 27 C | same | typ 3.3 V 25 C |\n"
    append o "| FO4 tpHL / tpLH ps | [format %.1f [expr {$hl*1e12}]] / [format %.1f [expr {$lh*1e12}]] | [kbv $k45 {tpHL FO4 ps}] / [kbv $k45 {tpLH FO4 ps}] | [kbv $k40 {tpHL FO4 ps}] / [kbv $k40 {tpLH FO4 ps}] | |\n"
    append o "| FO4 mean ps | [format %.1f [expr {($hl+$lh)/2*1e12}]] | [kbv $k45 {FO4 avg ps}] | [kbv $k40 {FO4 avg ps}] | $af |\n"
    append o "| Cin fF | [ff $mc] (Liberty: input charge / VDD, mean over the table) | [kbv $k45 {Cin_tr fF}] (gate charge in FO4 context) | [kbv $k40 {Cin_tr fF}] | $ac |\n"
    append o "| energy/edge fJ | [format %.1f $E0] (Liberty, load 4 x Cin, slew 0.1 ns) | [kbv $k45 {E/edge fJ}] (FO4) | [kbv $k40 {E/edge fJ}] (FO4) | not published |\n"
    append o "| leakage pW | [format %.3g [expr {[dict get [lindex $M 0] leak]*1e12}]] (mean of states) | [kbv $k45 {Pleak avg pW}] | [kbv $k40 {Pleak avg pW}] | |\n"
    append o "\nNote: the kit-baseline.md inverters are schematics (no layout parasitics) with Wn 1.0 / Wp 2.0 um (this cell: row devices);\n"
    append o "hv_tt uses the DRC-minimum pMOS length 0.40 um, hv_Lp045_tt the 0.45 um this cell draws. Benches differ\n"
    append o "(chain vs. single FO4 stage, 27 C vs. 25 C), so compare trends, not digits. The reference columns are parsed\n"
    append o "from $notes/kit-baseline.md and anchors.md at generation time (n/a when absent).\n"
    return $o
}
# sequential cell: pins, arcs (Liberty through OpenSTA), constraints (bench data)
proc seqsheet {c} {
    global corners dsl R
    set o "\n## Pins\n\n| pin | direction | Cin typ rise/fall fF | Cin slow rise/fall fF |\n|---|---|---|---|\n"
    foreach p [seq::ins $c] {
        set cc [lmap k $corners { lassign [dict get [dat $k $c] pincap $p] cr cf; string cat "[ff $cr] / [ff $cf]" }]
        append o "| $p | input | [lindex $cc 0] | [lindex $cc 1] |\n"
    }
    foreach p [seq::outs $c] { append o "| $p | output | | |\n" }
    append o "| VDD, VSS | power, ground | | |\n"
    set arcs [dict get [seqb::arcdefs $c] arcs]
    set loads [char::loads $c]
    append o "\n## Timing and energy (input slew $dsl ns, 20-80 %; delay 50 %-50 %)\n\n"
    append o "Post-extraction ngspice (char/seqbench.tcl) tables read by OpenSTA; energy per output edge = internal energy + 1/2 C V^2 (OpenSTA report_power, one related-pin edge per 100 ns).\n\n"
    append o "| corner | arc | load pF | tpLH ps | tpHL ps | tr ps | tf ps |\n|---|---|---|---|---|---|---|\n"
    foreach k $corners {
        set ai 0
        foreach a $arcs {
            foreach li {1 3 5} {
                set l [lindex $loads $li]
                set r [dict get $R $k $c $ai $l]
                set v {}
                foreach q {cell_rise cell_fall rise_transition fall_transition} { lappend v [expr {[dict exists $r $q] ? [ps [dict get $r $q]] : "-"}] }
                append o "| $k | [lindex $a 0]->[lindex $a 1] ([lindex $a 2]) | $l | [join $v { | }] |\n"
            }
            incr ai
        }
    }
    append o "\n## Constraints (ns; ngspice bisection on the extracted netlist, char/seqbench.tcl)\n\n"
    append o "Pass criterion: the output reaches the value to capture with its delay at most 10 % above the delay with the data settled early, or (removal, hold of a latch, blocked clock-gate pulse) the output does not move by 10 % of VDD. Slews: constrained pin / related pin.\n\n"
    append o "| corner | check | pin | edge | slews ns | value ns |\n|---|---|---|---|---|---|\n"
    foreach k $corners {
        foreach x [dict get [dat $k $c] constraints] {
            set rel [expr {[string match mpw_* [dict get $x type]] ? "" : " (to [dict get $x related])"}]
            append o "| $k | [dict get $x type]$rel | [dict get $x pin] | [dict get $x edge] | [dict get $x cs] / [dict get $x rs] | [format %.3f [dict get $x value]] |\n"
        }
    }
    return $o
}
# STA points of every arc at three loads, per corner
set pts {}; set meta {}
foreach c $cells {
    if {[char::kind $c] ne "logic"} continue
    set tt [char::tt $c]
    set ai 0
    foreach a [char::arcs $tt] {
        foreach li {1 3 5} {
            set l [lindex [char::loads $c] $li]
            lappend pts [sta::arcpoint $c $ai $dsl $l]; lappend meta [list $c $ai $l]
        }
        incr ai
    }
}
# sequential cells: every table arc (char/seqbench.tcl) at the same three loads
foreach c $cells {
    if {[char::kind $c] ne "seq"} continue
    set ai 0
    foreach a [dict get [seqb::arcdefs $c] arcs] {
        foreach li {1 3 5} {
            set l [lindex [char::loads $c] $li]
            lappend pts [dict create cell $c ins [seq::ins $c] outs [seq::outs $c] in [lindex $a 0] out [lindex $a 1] slew $dsl load $l]
            lappend meta [list $c $ai $l]
        }
        incr ai
    }
}
set R {}
foreach k $corners {
    set lib [libfile $k]
    if {[llength $pts]} {
        if {[catch {sta::points $root/build/datasheets/sta_$k $lib [sta::libname $lib] $pts} res]} { char::die $res }
        foreach m $meta r $res { dict set R $k [lindex $m 0] [lindex $m 1] [lindex $m 2] $r }
    }
}
foreach c $cells {
    set kind [char::kind $c]
    lassign [char::size $c] w h
    set o "# $c\n\nGenerated by `make datasheets` (char/datasheet.tcl) from the Liberty files (build/lib, equal to lib/ by tests/char.sh; read with OpenSTA)\nand the ngspice bench data of char/bench.tcl; do not edit.\n\n"
    set sites [expr {round($w/$::tpl::site_w)}]
    append o "| | |\n|---|---|\n"
    if {$kind eq "logic"} {
        set tt [char::tt $c]
        set fn [join [lmap q [dict get $tt outs] { expr {"$q = [char::func $tt $q liberty]"} }] ", "]
        append o "| function | `[string map {| \\|} $fn]` |\n"
    } elseif {$kind eq "antenna"} {
        append o "| function | antenna diode: N+ / p-substrate junction (kit device dantenna) from A to VSS; no logic function, no timing |\n"
    } elseif {$kind eq "seq"} {
        set sp [seq::spec $c]
        set fn [dict get {ff "positive-edge D flip-flop" latch "transparent-high D latch" icg "integrated clock gate (latch_posedge): GCLK = CLK & (GATE latched while CLK is low)"} [dict get $sp type]]
        if {[dict get $sp type] eq "ff"} {
            append fn ", asynchronous active-low clear [dict get $sp clear]"
            if {[dict exists $sp preset]} { append fn " and preset [dict get $sp preset] (both asserted: Q = Q_N = 0)" }
            append fn "; Q, Q_N"
        }
        append o "| function | $fn |\n"
    } else {
        append o "| function | $kind cell, physical only (no logic function, no timing) |\n"
    }
    append o "| footprint | [char::footprint $c][expr {$kind eq "logic" && [llength [char::arcs [char::tt $c]]] ? ", drive x[char::drive $c]" : ""}] |\n"
    append o "| size | [format %.2f $w] x [format %.2f $h] um ($sites sites of $::tpl::site_w um), [format %.4f [expr {$w*$h}]] um2 |\n"
    append o "| supplies | VDD (3.3 V nominal), VSS; thick-oxide sg13_hv devices |\n"
    if {$kind eq "logic"} {
        set ins [dict get $tt ins]; set outs [dict get $tt outs]
        append o "\n## Pins\n\n| pin | direction | Cin typ rise/fall fF | Cin slow rise/fall fF |\n|---|---|---|---|\n"
        foreach p $ins {
            set cc {}
            foreach k $corners {
                lassign [dict get [dat $k $c] pincap $p] cr cf
                lappend cc "[ff $cr] / [ff $cf]"
            }
            append o "| $p | input | [lindex $cc 0] | [lindex $cc 1] |\n"
        }
        foreach p $outs { append o "| $p | output | | |\n" }
        append o "| VDD, VSS | power, ground | | |\n"
        set arcs [char::arcs $tt]
        if {[llength $arcs]} {
            set loads [char::loads $c]
            append o "\n## Drive\n\nmax_capacitance [lindex $loads end] pF, max_transition [lindex $char::slews end] ns (table limits).\n"
            append o "\n## Timing and energy (input slew $dsl ns, 20-80 %; delay 50 %-50 %)\n\n"
            append o "Energy per output edge = internal energy of the Liberty + 1/2 C V^2 of the load, from OpenSTA report_power with one input edge per 100 ns.\n\n"
            append o "| corner | arc | load pF | tpLH ps | tpHL ps | tr ps | tf ps | energy/edge fJ |\n|---|---|---|---|---|---|---|---|\n"
            foreach k $corners {
                set ai 0
                foreach a $arcs {
                    foreach li {1 3 5} {
                        set l [lindex $loads $li]
                        set r [dict get $R $k $c $ai $l]
                        set e [expr {([dict get $r internal]+[dict get $r switching])*100e-9*1e15}]
                        append o "| $k | [dict get $a in]->[dict get $a out] ([dict get $a sense][expr {[dict exists $a when] ? ", when [char::cond [dict get $a when] liberty]" : ""}]) | $l | [ps [dict get $r cell_rise]] | [ps [dict get $r cell_fall]] | [ps [dict get $r rise_transition]] | [ps [dict get $r fall_transition]] | [format %.1f $e] |\n"
                    }
                    incr ai
                }
            }
            set l [lindex $loads $pk_load_idx]
            append o "\n## Peak supply current (bench, input slew [lindex $char::slews 2] ns, load $l pF)\n\n| corner | arc | from VDD, output rising mA | into VSS, output falling mA |\n|---|---|---|---|\n"
            foreach k $corners {
                set d [dat $k $c]
                foreach {ai a} [dict get $d arcs] {
                    set i [expr {2*7 + $pk_load_idx}]
                    append o "| $k | [dict get $a in]->[dict get $a out][expr {[dict exists $a when] ? " when [char::cond [dict get $a when] liberty]" : ""}] | [format %.3f [lindex [dict get $a peak_rise] $i]] | [format %.3f [lindex [dict get $a peak_fall] $i]] |\n"
                }
            }
        }
    }
    if {$kind eq "seq"} { append o [seqsheet $c] }
    if {$kind eq "logic" && [dict exists $tt when]} { append o [codemap $c] }
    if {[file exists $char::root/cells/$c/$c.clk]} {
        # clock cell: rise/fall balance of the extracted cell (flow/clkbal.tcl, stamp clkbal_<corner>.ok)
        append o "\n## Clock balance (CTS cell; Liberty is_clock_cell)\n\n"
        append o "Bench flow/clkbal.tcl: 100 ps ramp -> $c (shaping, loaded by four) -> DUT -> four $c, each loaded by four (FO4 of itself); 50 %-50 %, transitions 20-80 %. "
        append o "The nMOS is narrowed (pMOS at full template width) so that tpLH ~ tpHL; the check fails above the stated limit.\n\n| corner | result |\n|---|---|\n"
        foreach k $corners {
            append o "| $k | [string trim [char::readfile $char::root/build/cells/$c/clkbal/clkbal_$k.txt]] |\n"
        }
    }
    if {$kind eq "antenna"} {
        # pin capacitance (char/bench.tcl antcap) and the DC check of the diode (flow/dccheck.tcl)
        append o "\n## Pins\n\n| pin | direction | C typ fF (full swing; small-signal range) | C slow fF |\n|---|---|---|---|\n"
        set cc {}
        foreach k $corners {
            lassign [dict get [dat $k $c] pincap A] cr - lo hi
            lappend cc "[ff $cr] ([ff $lo] .. [ff $hi])"
        }
        append o "| A | input (diode cathode) | [lindex $cc 0] | [lindex $cc 1] |\n| VDD, VSS | power, ground (VSS = diode anode, the substrate) | | |\n"
        append o "\n## Diode (DC on the extracted netlist with the kit's diode model, flow/dccheck.tcl)\n\n| corner | result |\n|---|---|\n"
        foreach k $corners {
            set f $char::root/build/cells/$c/dc/ant_$k.txt
            append o "| $k | [string trim [char::readfile $f]] |\n"
        }
        append o "\nThe LEF pin A carries ANTENNADIFFAREA (the N+ area, written by Magic) and the MACRO is CLASS CORE ANTENNACELL, the class antenna repair looks for; not yet placed in the routed block (netgen block LVS from GDS: open).\n"
    }
    if {$kind eq "decap"} {
        # the stated capacitance (cells/<cell>/<cell>.decap, also the Liberty's decap_capacitance)
        # and the DC check's measurement of the extracted cell (flow/dccheck.tcl, dc_<corner>.ok)
        if {[catch {decap::stated $char::root/cells/$c/$c.decap} st]} { char::die $st }
        set tol [format %g [dict get $st tol_pct]]
        append o "\n## Decoupling capacitance (stated in cells/$c/$c.decap and the Liberty's decap_capacitance)\n\n"
        append o "Small-signal capacitance VDD-VSS at 1 MHz, VDD at the corner's supply, of the C-extracted cell: every device\n"
        append o "biased on (nMOS gates at VDD over VSS, pMOS gates at VSS over VDD). The DC check (flow/dccheck.tcl) fails when\n"
        append o "the measured value is more than $tol % from the stated one, or when a device is not biased on.\n\n"
        append o "| corner | stated fF | tolerance | measured fF (ngspice, extracted cell) |\n|---|---|---|---|\n"
        foreach k $decap::corners {
            set f $char::root/build/cells/$c/dc/decap_$k.txt
            if {![regexp {^C=([0-9.]+) fF} [char::readfile $f] -> m]} { char::die "$f: no measured capacitance" }
            append o "| $k | [format %g [dict get $st $k]] | +-$tol % | $m |\n"
        }
    }
    if {$kind eq "logic" && [char::footprint $c] in {dly dlygate}} { append o [dlyfamily $c] }
    append o "\n## Leakage (DC, per input state; pW)\n\n| corner | state | leakage pW |\n|---|---|---|\n"
    foreach k $corners {
        lassign [lib_leak $k $c] tot st
        foreach {wh v} $st { append o "| $k | $wh | [format %.4g $v] |\n" }
        append o "| $k | cell (mean) | [format %.4g $tot] |\n"
    }
    if {$c eq "dotaper_inv_hv_1"} { append o [compare $c] }
    char::writefile $outdir/$c.md $o
    puts "wrote $outdir/$c.md"
}
