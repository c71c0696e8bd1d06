# Level-shifter views (issue 15): Liberty at our three corners, Verilog with specify, and a
# Liberty check. Delay, transition and energy tables from one ngspice run per cell and corner on
# the C-extracted netlist (4 input slews x 3 loads, one independent copy of the cell each, its
# own supplies); leakage per input state: the DC (.op) supply currents of char/lscheck.tcl at the
# same corner (issue 23).
# Issue 23 additions, in the same bench run and a few more:
#   - internal energy per arc: the energy drawn from VDD and VDDL over each edge's window, less
#     C x Vout^2 of the load on a rising output (Vout: the output's rail), pJ;
#   - input capacitance of A by driver equivalence: A driven by an ideal step through rdrv,
#     the 50 % crossing delay at A against a plain reference capacitor in the same deck (rise
#     and fall; lsup_hv's A is no capacitor: MN2 passes the latch's current into A's driver);
#   - drive limit of A: the largest source resistance through which Y still switches (both edges
#     within swin of the source edge), bisection in log(R) with a fixed count (nbis runs)
#     between rlo (must switch) and rhi (if that switches too: no limit).
#   tclsh char/lslib.tcl bench CELL PEX CORNER OUTDIR      -> OUTDIR/CELL.dat
#   tclsh char/lslib.tcl lib CORNER OUT.lib DAT... -- LSDAT...  -> Liberty (DAT of that corner)
#   tclsh char/lslib.tcl verilog OUT.v TYPDAT...               -> Verilog models (typ delays)
#   tclsh char/lslib.tcl check [-lef LEF] LIB...               -> PASS/FAIL per library
#   tclsh char/lslib.tcl leakcheck LIB LSDAT...                -> leakage_power against the DC runs
#   tclsh char/lslib.tcl ipmissing LIB...                      -> "MISSING ARCS where": arcs without internal_power
#   tclsh char/lslib.tcl drivecheck CELL PEX LIB OUTDIR        -> A's drive limit in LIB by simulation
# CORNER: typ (mos_tt, VDD 3.3, VDDL 1.2, 25 C), slow (mos_ss, 3.0, 1.08, 125 C),
#         fast (mos_ff, 3.6, 1.32, -40 C): VDD and temperature as tech/template.tcl.
source [file dirname [info script]]/common.tcl
source [file dirname [info script]]/../flow/libread.tcl
namespace eval lsl {
    variable vddl {typ 1.2 slow 1.08 fast 1.32}
    variable lscorner {typ tt_25 slow ss_125 fast ff_m40}
    # max_transition of every pin and default_max_transition: the main library's (the end of its
    # slew axis, char/common.tcl), which is also the end of this library's slew axis
    variable maxtran [lindex $char::slews end]
    variable slews [list 0.05 0.2 0.8 [lindex $char::slews end]]
    variable loads1 {0.005 0.02 0.08}
    # window of each edge in the table bench (s)
    variable win 20e-9
    # driver equivalence: source resistance (ohm) and the reference capacitor (F)
    variable rdrv 1.73e3
    variable cref 10e-15
    # drive limit search: bounds (ohm), bisection count, window for Y's 50 % crossing (s)
    variable rlo 100
    variable rhi 1e6
    variable nbis 12
    variable swin 40e-9
    # drivecheck: Y must switch through (1-dtol) x and stall through (1+dtol) x the source
    # resistance the Liberty's max_transition of A stands for
    variable dtol 0.03
    # leakcheck: leakage_power of a state within this fraction of the DC value
    variable ltol 0.01
}
proc lsl::die {msg} { puts stderr "lslib: $msg"; exit 2 }
proc lsl::up {cell} { string match *lsup* $cell }
proc lsl::drive {cell} { expr {[regexp {_([0-9]+)$} $cell -> n] ? $n : 1} }
proc lsl::supplies {corner} {
    if {![dict exists $lsl::vddl $corner]} { lsl::die "unknown corner '$corner' (typ slow fast)" }
    lassign [spice::corner $corner] lib vdd temp
    return [list $lib $vdd [dict get $lsl::vddl $corner] $temp]
}
proc lsl::libname {corner} {
    lassign [lsl::supplies $corner] - vdd vl temp
    set t [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return dotaper_ls_hv_${corner}_[string map {. p} [format %.2f $vdd]]V_[string map {. p} [format %.2f $vl]]V_${t}C
}
proc lsl::bench {cell pex corner out} {
    variable win; variable rdrv; variable cref
    lassign [lsl::supplies $corner] lib vdd vl temp
    set up [lsl::up $cell]
    set vin [expr {$up ? $vl : $vdd}]; set vout [expr {$up ? $vdd : $vl}]
    set t1 1e-9; set t2 [expr {$t1+$win}]; set tend [expr {$t2+$win}]
    set d "* lslib $cell $corner\n[spice::header $corner].include [file normalize $pex]\n"
    set m ""; set k 0
    set hi [expr {$vin/2.0}]; set ho [expr {$vout/2.0}]; set o20 [expr {0.2*$vout}]; set o80 [expr {0.8*$vout}]
    foreach s $lsl::slews {
        set r [expr {$s*1e-9/0.6}]
        foreach c $lsl::loads1 {
            set cl [expr {$c*[lsl::drive $cell]}]
            append d "VL$k l$k 0 $vl\nVH$k h$k 0 $vdd\nVA$k a$k 0 PWL(0 0 $t1 0 [expr {$t1+$r}] $vin $t2 $vin [expr {$t2+$r}] 0)\n"
            append d "X$k a$k y$k l$k h$k 0 $cell\nC$k y$k 0 ${cl}p\n"
            append m "meas tran dr$k trig v(a$k) val=$hi rise=1 targ v(y$k) val=$ho rise=1\n"
            append m "meas tran df$k trig v(a$k) val=$hi fall=1 targ v(y$k) val=$ho fall=1\n"
            append m "meas tran tr$k trig v(y$k) val=$o20 rise=1 targ v(y$k) val=$o80 rise=1\n"
            append m "meas tran tf$k trig v(y$k) val=$o80 fall=1 targ v(y$k) val=$o20 fall=1\n"
            append m "meas tran q$k integ i(VA$k) from=$t1 to=$t2\n"
            # supply charge of each edge's window (rise: t1..t2, fall: t2..tend)
            append m "meas tran ehr$k integ i(VH$k) from=$t1 to=$t2\nmeas tran elr$k integ i(VL$k) from=$t1 to=$t2\n"
            append m "meas tran ehf$k integ i(VH$k) from=$t2 to=$tend\nmeas tran elf$k integ i(VL$k) from=$t2 to=$tend\n"
            incr k
        }
    }
    append d ".control\ntran 20p $tend\n$m.endc\n.end\n"
    file mkdir $out
    set f [open $out/${cell}_$corner.sp w]; puts $f $d; close $f
    set res [spice::run $out ${cell}_$corner.sp]
    # driver equivalence: the cell's A (copy e) and a plain reference capacitor (copy c), each
    # through rdrv from an ideal step (1 ps edges, 10 ns apart); Y loaded as in char/lscheck.tcl.
    # Its own run at a 1 ps step (the delays at A are tens of ps).
    set t2 [expr {$t1+10e-9}]; set tend [expr {$t2+10e-9}]
    set d "* lslib driver equivalence $cell $corner\n[spice::header $corner].include [file normalize $pex]\n"
    set m ""
    set cl [expr {10e-15*[lsl::drive $cell]}]
    set pwl "PWL(0 0 $t1 0 [expr {$t1+1e-12}] $vin $t2 $vin [expr {$t2+1e-12}] 0)"
    append d "VLe le 0 $vl\nVHe he 0 $vdd\nVSe se 0 $pwl\nRe se ae $rdrv\nXe ae ye le he 0 $cell\nCe ye 0 $cl\n"
    append d "VSc sc 0 $pwl\nRc sc ac $rdrv\nCc ac 0 $cref\n"
    foreach n {e c} {
        append m "meas tran w${n}r trig v(s$n) val=$hi rise=1 targ v(a$n) val=$hi rise=1\n"
        append m "meas tran w${n}f trig v(s$n) val=$hi fall=1 targ v(a$n) val=$hi fall=1\n"
    }
    append m "meas tran wyr trig v(se) val=$hi rise=1 targ v(ye) val=$ho rise=1\nmeas tran wyf trig v(se) val=$hi fall=1 targ v(ye) val=$ho fall=1\n"
    append d ".control\ntran 1p $tend\n$m.endc\n.end\n"
    set f [open $out/${cell}_${corner}_cin.sp w]; puts $f $d; close $f
    set wres [spice::run $out ${cell}_${corner}_cin.sp]
    set vals {}
    for {set i 0} {$i < $k} {incr i} {
        foreach v {dr df tr tf q ehr elr ehf elf} {
            if {![dict exists $res $v$i]} { lsl::die "$cell $corner: measurement $v$i failed (see $out/${cell}_$corner.log)" }
        }
        set e {}
        foreach v {ehr elr ehf elf} sv [list $vdd $vl $vdd $vl] { lappend e [expr {-[dict get $res $v$i]*$sv*1e12}] }
        # {delay rise, fall, transition rise, fall (ns); input charge / VIN (pF); supply
        #  energy (pJ) of the rising edge from VDD, VDDL; of the falling edge from VDD, VDDL}
        lappend vals [list [expr {[dict get $res dr$i]*1e9}] [expr {[dict get $res df$i]*1e9}] \
            [expr {[dict get $res tr$i]*1e9}] [expr {[dict get $res tf$i]*1e9}] [expr {abs([dict get $res q$i])/$vin*1e12}] {*}$e]
    }
    foreach v {wer wef wcr wcf wyr wyf} {
        if {![dict exists $wres $v]} { lsl::die "$cell $corner: driver-equivalence measurement $v failed (see $out/${cell}_$corner.log)" }
    }
    # the reference must give R C ln 2 (1 %): else the step or the step size is off
    foreach e {r f} {
        set t [dict get $wres wc$e]
        if {abs($t/($rdrv*$cref*log(2))-1) > 0.01} { lsl::die "$cell $corner: reference capacitor delay [format %.4g $t] s, R C ln2 [format %.4g [expr {$rdrv*$cref*log(2)}]] s" }
    }
    # capacitance (pF) of A: the reference capacitance scaled by the delay ratio
    set cr [expr {$cref*1e12*[dict get $wres wer]/[dict get $wres wcr]}]
    set cf [expr {$cref*1e12*[dict get $wres wef]/[dict get $wres wcf]}]
    lassign [lsl::drivelimit $cell $pex $corner $out] rok rfail
    set f [open $out/$cell.dat w]
    puts $f [list cell $cell corner $corner vin $vin vout $vout vals $vals cr $cr cf $cf rdrv $rdrv \
        dyr [expr {[dict get $wres wyr]*1e9}] dyf [expr {[dict get $wres wyf]*1e9}] rok $rok rfail $rfail]
    close $f
}
# one run: A driven through R (ohm) by an ideal source stepping up at 1 ns and down swin later;
# 1 when Y crosses 50 % of its rail within swin of each edge (the right way), else 0
proc lsl::switches {cell pex corner R out tag} {
    variable swin
    lassign [lsl::supplies $corner] lib vdd vl temp
    set up [lsl::up $cell]
    set vin [expr {$up ? $vl : $vdd}]; set vout [expr {$up ? $vdd : $vl}]
    set t1 1e-9; set t2 [expr {$t1+$swin}]; set tend [expr {$t2+$swin}]
    set cl [expr {10e-15*[lsl::drive $cell]}]
    set d "* lslib drive $cell $corner R $R\n[spice::header $corner].include [file normalize $pex]\n"
    append d "VL l 0 $vl\nVH h 0 $vdd\nVS s 0 PWL(0 0 $t1 0 [expr {$t1+10e-12}] $vin $t2 $vin [expr {$t2+10e-12}] 0)\nRS s a $R\nX a y l h 0 $cell\nC y 0 $cl\n"
    append d ".control\ntran 20p $tend\nmeas tran yr when v(y)=[expr {$vout/2.0}] rise=1\nmeas tran yf when v(y)=[expr {$vout/2.0}] fall=1\n.endc\n.end\n"
    file mkdir $out
    set f [open $out/$tag.sp w]; puts $f $d; close $f
    set res [spice::run $out $tag.sp]
    if {![dict exists $res yr] || ![dict exists $res yf]} { return 0 }
    set yr [dict get $res yr]; set yf [dict get $res yf]
    expr {$yr > $t1 && $yr < $t2 && $yf > $t2 && $yf < $tend}
}
# largest source resistance through which Y switches: {rok rfail} (ohm); {} {} when it still
# switches through rhi (no limit)
proc lsl::drivelimit {cell pex corner out} {
    variable rlo; variable rhi; variable nbis
    set dir $out/drive_$cell
    if {![lsl::switches $cell $pex $corner $rlo $dir lo]} { lsl::die "$cell $corner: Y does not switch through $rlo ohm (see $dir/lo.log)" }
    if {[lsl::switches $cell $pex $corner $rhi $dir hi]} { return [list "" ""] }
    set lo $rlo; set hi $rhi
    for {set i 0} {$i < $nbis} {incr i} {
        set r [expr {sqrt($lo*$hi)}]
        if {[lsl::switches $cell $pex $corner $r $dir b$i]} { set lo $r } else { set hi $r }
    }
    list $lo $hi
}
# max_transition (ns) of A that a driver of source resistance r (ohm) exceeds into A alone:
# its 20-80 % transition into the smaller of A's capacitances c (pF) is at least ln4 r c
proc lsl::drive_mt {r c} { expr {log(4.0)*$r*$c*1e-3} }
# and back: the source resistance a max_transition mt (ns) of A stands for
proc lsl::mt_drive {mt c} { expr {$mt/(log(4.0)*$c*1e-3)} }
proc lsl::slurp {f} { set fd [open $f]; set t [::read $fd]; close $fd; return [string trim $t] }
proc lsl::num {x} { format %.5g $x }
proc lsl::row {l} { join [lmap x $l { lsl::num $x }] ", " }
# table of column col of vals (rows: slews, columns: loads); col may be a lambda {v load} -> value
proc lsl::table {name idx1 idx2 vals col {tmpl ls_delay} {ind "        "}} {
    set n [llength $idx2]; set rows {}
    for {set i 0} {$i < [llength $idx1]} {incr i} {
        set r {}
        for {set j 0} {$j < $n} {incr j} {
            set v [lindex $vals [expr {$i*$n+$j}]]
            lappend r [expr {[string is integer -strict $col] ? [lindex $v $col] : [apply $col $v [lindex $idx2 $j]]}]
        }
        lappend rows "\"[lsl::row $r]\""
    }
    return "$ind$name ($tmpl) {\n$ind  index_1 (\"[lsl::row $idx1]\");\n$ind  index_2 (\"[lsl::row $idx2]\");\n$ind  values ( [join $rows {, }] );\n$ind}\n"
}
# size of the cell from its LEF
proc lsl::area {cell} {
    set t [lsl::slurp build/cells/$cell/cell.lef]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { lsl::die "no SIZE in build/cells/$cell/cell.lef" }
    return [format %.4f [expr {$w*$h}]]
}
# the power pin a LEF text puts on the cell's Metal1 rail: the USE POWER pin with a Metal1
# rectangle across the whole width of MACRO cell ("" if none, or more than one)
proc lsl::lefrail {lef cell} {
    if {![regexp "MACRO $cell\\s(.*?)\\nEND $cell\\M" $lef -> m]} { return "" }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY} $m -> w]} { return "" }
    set rails {}
    foreach {- pin body} [regexp -all -inline {PIN (\S+)\s(.*?)\n\s*END \1\M} $m] {
        if {![regexp {USE POWER} $body]} continue
        set layer ""
        foreach line [split $body \n] {
            if {[regexp {LAYER\s+(\S+)} $line -> layer]} continue
            if {$layer eq "Metal1" && [regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x0 y0 x1 y1]} {
                if {min($x0,$x1) <= 1e-6 && max($x0,$x1) >= $w-1e-6 && $pin ni $rails} { lappend rails $pin }
            }
        }
    }
    expr {[llength $rails] == 1 ? [lindex $rails 0] : ""}
}
# leakage per input state {A=0 A=1} (pW) at supplies vdd/vl from a char/lscheck.tcl result:
# the DC (.op) currents of the copy at that supply pair, |I| x V of each supply, summed
proc lsl::dcleak {ld vdd vl} {
    set kk ""
    dict for {k c} [dict get $ld copies] { if {abs([dict get $c vl]-$vl) < 1e-9 && abs([dict get $c vh]-$vdd) < 1e-9} { set kk $k } }
    if {$kk eq ""} { lsl::die "[dict get $ld cell]: no lscheck copy at VDDL $vl / VDD $vdd" }
    if {![dict exists $ld dc]} { lsl::die "[dict get $ld cell] [dict get $ld corner]: lscheck result without DC leakage (rerun char/lscheck.tcl)" }
    set dc [dict get $ld dc]
    lmap st {lo hi} {
        foreach x {h l} { if {![dict exists $dc od${kk}_${st}_$x]} { lsl::die "[dict get $ld cell]: no DC current od${kk}_${st}_$x" } }
        expr {(abs([dict get $dc od${kk}_${st}_h])*$vdd + abs([dict get $dc od${kk}_${st}_l])*$vl)*1e12}
    }
}
proc lsl::lib {corner out dats lsdats} {
    variable maxtran
    lassign [lsl::supplies $corner] lib vdd vl temp
    set name [lsl::libname $corner]
    set o "/* $name: Dotaper level shifters (lsup_hv: VDDL -> VDD, lsdn_hv: VDD -> VDDL), corner $corner\n"
    append o "   ($lib, VDD $vdd V, VDDL $vl V, $temp C). Generated by char/lslib.tcl from ngspice runs of the\n"
    append o "   C-extracted netlists; leakage from char/lscheck.tcl. do not edit.\n"
    append o "   leakage_power: per input state the DC (.op) power of both supplies, |I(VDD)| x VDD + |I(VDDL)| x VDDL,\n"
    append o "     one group per state (no related_pg_pin: the sum of both rails); cell_leakage_power: their mean.\n"
    append o "   internal_power: energy in pJ per output edge drawn from VDD and VDDL together (one group per arc,\n"
    append o "     no related_pg_pin), less C x V^2 of the load on a rising output (V: the output's rail, VDD for\n"
    append o "     lsup_hv, VDDL for lsdn_hv, as the output's related_power_pin, which OpenSTA's switching power uses).\n"
    append o "   A capacitance: driver equivalence, the plain capacitor with the same 50 % delay at A through\n"
    append o "     [lsl::num [expr {$lsl::rdrv/1e3}]] kohm from a step (rise and fall). max_transition : $maxtran ns on every pin (the main library's\n"
    append o "     default_max_transition), except A of lsup_hv: its drive limit (see the pin). */\n"
    append o "library ($name) {\n  delay_model : table_lookup;\n  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n"
    append o "  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
    append o "  default_max_transition : [lsl::num $maxtran];\n"
    foreach p {input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall output_threshold_pct_rise} { append o "  $p : 50;\n" }
    foreach p {slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise} { append o "  $p : 20;\n" }
    foreach p {slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise} { append o "  $p : 80;\n" }
    append o "  slew_derate_from_library : 1;\n  nom_process : 1;\n  nom_temperature : $temp;\n  nom_voltage : $vdd;\n"
    append o "  voltage_map (VDD, $vdd);\n  voltage_map (VDDL, $vl);\n  voltage_map (VSS, 0);\n"
    append o "  operating_conditions ($corner) {\n    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  }\n  default_operating_conditions : $corner;\n"
    append o "  lu_table_template (ls_delay) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append o "    index_1 (\"[lsl::row $lsl::slews]\");\n    index_2 (\"[lsl::row $lsl::loads1]\");\n  }\n"
    append o "  power_lut_template (ls_power) {\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
    append o "    index_1 (\"[lsl::row $lsl::slews]\");\n    index_2 (\"[lsl::row $lsl::loads1]\");\n  }\n"
    set leak {}
    foreach f $lsdats {
        set d [lsl::slurp $f]
        if {[dict get $d corner] ne [dict get $lsl::lscorner $corner]} { lsl::die "$f is not of corner [dict get $lsl::lscorner $corner]" }
        dict set leak [dict get $d cell] $d
    }
    foreach f $dats {
        set d [lsl::slurp $f]
        set cell [dict get $d cell]
        if {[dict get $d corner] ne $corner} { lsl::die "$f is not of corner $corner" }
        if {![dict exists $leak $cell]} { lsl::die "no char/lscheck.tcl result of $cell at [dict get $lsl::lscorner $corner]" }
        foreach k {cr cf rok rfail} { if {![dict exists $d $k]} { lsl::die "$f: no $k (rerun char/lslib.tcl bench)" } }
        set up [lsl::up $cell]
        set inr [expr {$up ? "VDDL" : "VDD"}]; set outr [expr {$up ? "VDD" : "VDDL"}]
        set vi [expr {$up ? $vl : $vdd}]; set vo [expr {$up ? $vdd : $vl}]
        set vals [dict get $d vals]
        set loads [lmap c $lsl::loads1 { expr {$c*[lsl::drive $cell]} }]
        set cr [dict get $d cr]; set cf [dict get $d cf]
        set lp [lsl::dcleak [dict get $leak $cell] $vdd $vl]
        set rail [lsl::lefrail [lsl::slurp build/cells/$cell/cell.lef] $cell]
        if {$rail eq ""} { lsl::die "$cell: build/cells/$cell/cell.lef puts no single power pin on the Metal1 rail" }
        append o "  cell ($cell) {\n    area : [lsl::area $cell];\n    cell_footprint : \"[expr {$up ? "lsup" : "lsdn"}]\";\n"
        append o "    is_level_shifter : true;\n    level_shifter_type : [expr {$up ? "LH" : "HL"}];\n"
        append o "    input_voltage_range ([expr {$up ? "1.08, 1.32" : "3.0, 3.6"}]);\n    output_voltage_range ([expr {$up ? "3.0, 3.6" : "1.08, 1.32"}]);\n"
        append o "    cell_leakage_power : [lsl::num [expr {([lindex $lp 0]+[lindex $lp 1])/2}]];\n"
        foreach st {lo hi} w {!A A} p $lp { append o "    leakage_power () {\n      when : \"$w\";\n      value : [lsl::num $p];\n    }\n" }
        # std_cell_main_rail: the pg_pin the LEF puts on the cell's Metal1 rail
        foreach pg {VDD VDDL} {
            append o "    pg_pin ($pg) {\n      pg_type : primary_power;\n      voltage_name : \"$pg\";\n"
            if {$pg eq $rail} { append o "      std_cell_main_rail : true;\n" }
            append o "    }\n"
        }
        append o "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }\n"
        append o "    pin (A) {\n      direction : input;\n      related_power_pin : $inr;\n      related_ground_pin : VSS;\n"
        append o "      level_shifter_data_pin : true;\n      input_voltage_range ([expr {$up ? "1.08, 1.32" : "3.0, 3.6"}]);\n"
        append o "      capacitance : [lsl::num [expr {($cr+$cf)/2}]];\n      rise_capacitance : [lsl::num $cr];\n      fall_capacitance : [lsl::num $cf];\n"
        set rok [dict get $d rok]
        set mt $maxtran
        if {$rok ne ""} {
            set mt [lsl::drive_mt $rok [expr {min($cr,$cf)}]]
            if {$mt > $maxtran} { set mt $maxtran }
            append o "      /* drive limit: through a source resistance above [format %.4g [expr {$rok/1e3}]] kohm (bench: Y still switches at\n"
            append o "         [format %.4g [expr {$rok/1e3}]], not at [format %.4g [expr {[dict get $d rfail]/1e3}]] kohm) the driver cannot sink the latch current MN2\n"
            append o "         passes into A: A stalls and Y never switches. A driver of source resistance R gives at\n"
            append o "         least ln4 x R x C (C: the smaller of rise/fall_capacitance) of 20-80 % transition into A\n"
            append o "         alone, so max_transition = ln4 x [format %.4g [expr {$rok/1e3}]] kohm x [format %.4g [expr {min($cr,$cf)*1e3}]] fF: a driver that\n"
            append o "         weak exceeds it (conservative: a strong driver with a heavy net may exceed it too). */\n"
        }
        append o "      max_transition : [lsl::num $mt];\n    }\n"
        append o "    pin (Y) {\n      direction : output;\n      function : \"A\";\n      related_power_pin : $outr;\n      related_ground_pin : VSS;\n"
        append o "      power_down_function : \"!VDD + !VDDL + VSS\";\n      output_voltage_range ([expr {$up ? "3.0, 3.6" : "1.08, 1.32"}]);\n"
        append o "      max_capacitance : [lsl::num [lindex $loads end]];\n      max_transition : [lsl::num $maxtran];\n"
        append o "      timing () {\n        related_pin : \"A\";\n        timing_sense : positive_unate;\n"
        append o [lsl::table cell_rise $lsl::slews $loads $vals 0] [lsl::table cell_fall $lsl::slews $loads $vals 1]
        append o [lsl::table rise_transition $lsl::slews $loads $vals 2] [lsl::table fall_transition $lsl::slews $loads $vals 3]
        append o "      }\n"
        # internal energy: both supplies; a rising output less C x Vout^2 of its load
        append o "      internal_power () {\n        related_pin : \"A\";\n"
        append o [lsl::table rise_power $lsl::slews $loads $vals [list {v c} "expr {\[lindex \$v 5\]+\[lindex \$v 6\]-\$c*$vo*$vo}"] ls_power]
        append o [lsl::table fall_power $lsl::slews $loads $vals {{v c} { expr {[lindex $v 7]+[lindex $v 8]} }} ls_power]
        append o "      }\n    }\n  }\n"
    }
    append o "}\n"
    set f [open $out w]; puts -nonewline $f $o; close $f
}
proc lsl::verilog {out dats} {
    set o "// dotaper_ls_hv.v: Dotaper level shifters, Y = A across the VDDL and VDD domains. Generated by\n"
    append o "// char/lslib.tcl; specify delays: typ Liberty (slew 0.2 ns, middle load). do not edit.\n`timescale 1ns/1ps\n"
    foreach f $dats {
        set d [lsl::slurp $f]; set cell [dict get $d cell]
        set v [lindex [dict get $d vals] 4]
        append o "\n`celldefine\nmodule $cell (A, Y\n`ifdef USE_POWER_PINS\n    , VDDL, VDD, VSS\n`endif\n);\n  input A;\n  output Y;\n"
        append o "`ifdef USE_POWER_PINS\n  inout VDDL, VDD, VSS;\n`endif\n  buf (Y, A);\n  specify\n"
        append o "    (A => Y) = ([format %.3f [lindex $v 0]], [format %.3f [lindex $v 1]]);\n  endspecify\nendmodule\n`endcelldefine\n"
    }
    set f [open $out w]; puts -nonewline $f $o; close $f
}
# Liberty check: library voltage_map of VDD/VDDL/VSS; every cell a level shifter with its type
# and voltage ranges, pg_pins VDD/VDDL/VSS, and related_power_pin/related_ground_pin naming a
# pg_pin on every signal pin. Names the cell.
proc lsl::check {f {lef lib/dotaper_hv.lef}} {
    set t [lsl::slurp $f]
    set bad [lsl::check23 $f [lsl::slurp $lef]]
    foreach v {VDD VDDL VSS} { if {![regexp "voltage_map \\($v," $t]} { lappend bad "library: no voltage_map of $v" } }
    set cells [regexp -all -inline -indices {\n  cell \(([^)]+)\) \{} $t]
    if {![llength $cells]} { lappend bad "no cell" }
    # issue 52: every level shifter of the library (cells/dotaper_ls*) must be in the file; the cells
    # checked below are the file's own, so a file short by a cell would otherwise pass
    set have [lmap {- n} [regexp -all -inline {\n  cell \(([^)]+)\) \{} $t] { set n }]
    foreach c [lsl::libcells] { if {$c ni $have} { lappend bad "$c: a level shifter of cells/, not in the file" } }
    set starts [lmap {a b} $cells { lindex $a 0 }]
    lappend starts [string length $t]
    for {set i 0} {$i < [llength $cells]/2} {incr i} {
        set body [string range $t [lindex $starts $i] [lindex $starts [expr {$i+1}]]]
        regexp {cell \(([^)]+)\)} $body -> cell
        set e {}
        if {![regexp {is_level_shifter : true;} $body]} { lappend e "is_level_shifter missing" }
        if {![regexp {level_shifter_type : (LH|HL);} $body]} { lappend e "level_shifter_type missing" }
        foreach a {input_voltage_range output_voltage_range} { if {![regexp "\n    $a \\(" $body]} { lappend e "$a missing" } }
        set pgs [regexp -all -inline {pg_pin \((\w+)\)} $body]
        set pgs [lmap {- n} $pgs { set n }]
        foreach p {VDD VDDL VSS} { if {$p ni $pgs} { lappend e "pg_pin $p missing" } }
        set pidx [regexp -all -inline -indices {\n    pin \((\w+)\) \{} $body]
        set np [expr {[llength $pidx]/2}]
        if {!$np} { lappend e "no signal pin" }
        for {set j 0} {$j < $np} {incr j} {
            set s0 [lindex $pidx [expr {2*$j}] 0]
            set s1 [expr {$j+1 < $np ? [lindex $pidx [expr {2*$j+2}] 0] : [string length $body]}]
            set pb [string range $body $s0 $s1]
            regexp {pin \((\w+)\)} $pb -> pin
            foreach a {related_power_pin related_ground_pin} {
                if {![regexp "\n      $a : (\\w+);" $pb -> r]} { lappend e "pin $pin: $a missing" } elseif {$r ni $pgs} { lappend e "pin $pin: $a $r is no pg_pin" }
            }
        }
        if {[llength $e]} { lappend bad "$cell: [join $e {, }]" }
    }
    if {[llength $bad]} { puts "FAIL lslib [file tail $f]: [join $bad {; }]"; return 1 }
    puts "PASS lslib [file tail $f]: [expr {[llength $cells]/2}] level shifters with voltage_map, pg_pins, related power/ground pins, type and voltage ranges; internal_power on every arc, max_transition on every pin, default_max_transition $lsl::maxtran, std_cell_main_rail = the Metal1 rail of [file tail $lef]"
    return 0
}
# ---- issue 23 checks (libread: the Liberty grammar, not the writer's layout) ----
# the cells of a library file as {name group} pairs
# the level shifters of the library: the folders cells/dotaper_ls(up|dn)_* (the reference a file's
# cells are held against, issue 52)
proc lsl::libcells {} {
    lsort [lmap d [glob -nocomplain -type d $char::root/cells/dotaper_lsup_* $char::root/cells/dotaper_lsdn_*] { file tail $d }]
}
proc lsl::cells {f} {
    set g [libread::file $f]
    set o {}
    foreach c [libread::kids $g cell] { lappend o [lindex [dict get $c args] 0] $c }
    return [list $g $o]
}
# arcs (output pin/related pin) of a cell group without an internal_power group of that related
# pin holding both rise_power and fall_power
proc lsl::ipmiss {c} {
    set miss {}
    foreach p [libread::kids $c pin] {
        set have {}
        foreach ip [libread::kids $p internal_power] {
            set types [lmap k [dict get $ip groups] { dict get $k type }]
            if {"rise_power" in $types && "fall_power" in $types} { lappend have {*}[libread::attr $ip related_pin] }
        }
        foreach t [libread::kids $p timing] {
            foreach r [libread::attr $t related_pin] { if {$r ni $have} { lappend miss "$r->[lindex [dict get $p args] 0]" } }
        }
    }
    return $miss
}
# leakage value lib (pW) of the Liberty against the DC value dc (pW)
proc lsl::leak_ok {lib dc} { expr {abs($lib-$dc) <= $lsl::ltol*abs($dc)} }
# the issue-23 semantic checks of one library; errors {cell: what}
proc lsl::check23 {f lef} {
    variable maxtran
    lassign [lsl::cells $f] g cells
    set bad {}
    set dmt [libread::attr $g default_max_transition]
    if {$dmt eq "" || abs($dmt-$maxtran) > 1e-9} { lappend bad "library: default_max_transition '$dmt', the main library's is $maxtran" }
    foreach {cell c} $cells {
        set e {}
        foreach a [lsl::ipmiss $c] { lappend e "arc $a without internal_power (rise_power and fall_power)" }
        set rails [lmap pg [libread::kids $c pg_pin] { expr {[libread::attr $pg std_cell_main_rail] eq "true" ? [lindex [dict get $pg args] 0] : [continue]} }]
        set lr [lsl::lefrail $lef $cell]
        if {$lr eq ""} { lappend e "the LEF puts no single power pin on the Metal1 rail" } elseif {$rails ne $lr} { lappend e "std_cell_main_rail '[join $rails ,]', the LEF's Metal1 rail is $lr" }
        foreach p [libread::kids $c pin] {
            set pn [lindex [dict get $p args] 0]
            if {[libread::attr $p max_transition] eq ""} { lappend e "pin $pn: no max_transition" }
            if {[libread::attr $p direction] eq "input"} {
                foreach a {capacitance rise_capacitance fall_capacitance} { if {[libread::attr $p $a] eq ""} { lappend e "pin $pn: no $a" } }
            }
        }
        if {[llength $e]} { lappend bad "$cell: [join $e {, }]" }
    }
    return $bad
}
# corner (typ slow fast) of a level-shifter library file by its name
proc lsl::libcorner {f} {
    foreach k [dict keys $lsl::vddl] { if {[file rootname [file tail $f]] eq [lsl::libname $k]} { return $k } }
    lsl::die "$f is no level-shifter library of typ, slow or fast"
}
# leakage_power (per state) and cell_leakage_power of each cell against the DC values of the
# char/lscheck.tcl results LSDAT at the library's corner; PASS/FAIL per cell, returns 0/1
proc lsl::leakcheck {f lsdats} {
    set corner [lsl::libcorner $f]
    lassign [lsl::supplies $corner] lib vdd vl temp
    set ld {}
    foreach x $lsdats { set d [lsl::slurp $x]; if {[dict get $d corner] eq [dict get $lsl::lscorner $corner]} { dict set ld [dict get $d cell] $d } }
    lassign [lsl::cells $f] g cells
    set rc 0
    # issue 52: a cell with a DC result (a level shifter of the library) but none in the file fails
    dict for {cell -} $ld { if {![dict exists $cells $cell]} { puts "FAIL \[ls.leakage_dc\] $cell [file tail $f]: a char/lscheck.tcl result, no cell in the file"; set rc 1 } }
    foreach {cell c} $cells {
        if {![dict exists $ld $cell]} { puts "FAIL \[ls.leakage_dc\] $cell [file tail $f]: no char/lscheck.tcl result at [dict get $lsl::lscorner $corner]"; set rc 1; continue }
        lassign [lsl::dcleak [dict get $ld $cell] $vdd $vl] p0 p1
        set e {}
        set got {}
        foreach lp [libread::kids $c leakage_power] { dict set got [libread::attr $lp when] [libread::attr $lp value] }
        foreach w {!A A} p [list $p0 $p1] {
            if {![dict exists $got $w]} { lappend e "no leakage_power when $w"; continue }
            if {![lsl::leak_ok [dict get $got $w] $p]} { lappend e "when $w [dict get $got $w] pW, DC [format %.5g $p] pW" }
        }
        if {[dict size $got] != 2} { lappend e "[dict size $got] leakage_power states, expected 2" }
        set cl [libread::attr $c cell_leakage_power]
        if {$cl eq "" || ![lsl::leak_ok $cl [expr {($p0+$p1)/2}]]} { lappend e "cell_leakage_power '$cl' pW, DC mean [format %.5g [expr {($p0+$p1)/2}]] pW" }
        if {[llength $e]} { puts "FAIL \[ls.leakage_dc\] $cell [file tail $f]: [join $e {; }] (tolerance [expr {$lsl::ltol*100}] %)"; set rc 1 } else {
            puts "PASS \[ls.leakage_dc\] $cell [file tail $f]: leakage_power !A [format %.4g $p0] / A [format %.4g $p1] pW = the DC (.op) values of char/lscheck.tcl within [expr {$lsl::ltol*100}] %"
        }
    }
    return $rc
}
# A's drive limit of CELL in LIB (corner by name) by simulation: the source resistance R its
# max_transition stands for (lsl::mt_drive, smaller of rise/fall_capacitance); Y must switch
# through (1-dtol) R and, when the limit is below default_max_transition (a drive limit, not the
# table's), stall through (1+dtol) R. PASS/FAIL naming the cell, returns 0/1
proc lsl::drivecheck {cell pex f out} {
    variable dtol
    set corner [lsl::libcorner $f]
    lassign [lsl::cells $f] g cells
    if {![dict exists $cells $cell]} { puts "FAIL \[ls.drive_limit\] $cell: not in [file tail $f]"; return 1 }
    set p ""
    foreach q [libread::kids [dict get $cells $cell] pin] { if {[lindex [dict get $q args] 0] eq "A"} { set p $q } }
    if {$p eq ""} { puts "FAIL \[ls.drive_limit\] $cell [file tail $f]: no pin A"; return 1 }
    set mt [libread::attr $p max_transition]; set c1 [libread::attr $p rise_capacitance]; set c2 [libread::attr $p fall_capacitance]
    if {$mt eq "" || $c1 eq "" || $c2 eq ""} { puts "FAIL \[ls.drive_limit\] $cell [file tail $f]: pin A lacks max_transition or rise/fall_capacitance"; return 1 }
    set r [lsl::mt_drive $mt [expr {min($c1,$c2)}]]
    set limit [expr {$mt < [libread::attr $g default_max_transition $lsl::maxtran] - 1e-9}]
    set r1 [expr {(1-$dtol)*$r}]; set r2 [expr {(1+$dtol)*$r}]
    set s1 [lsl::switches $cell $pex $corner $r1 $out in]
    set s2 [expr {$limit ? [lsl::switches $cell $pex $corner $r2 $out out] : 0}]
    set what "A max_transition $mt ns = ln4 x [format %.4g [expr {$r/1e3}]] kohm x [format %.4g [expr {min($c1,$c2)*1e3}]] fF"
    if {!$s1} { puts "FAIL \[ls.drive_limit\] $cell $corner: $what, but Y does not switch through [format %.4g [expr {$r1/1e3}]] kohm (limit too lax)"; return 1 }
    if {$s2} { puts "FAIL \[ls.drive_limit\] $cell $corner: $what, but Y still switches through [format %.4g [expr {$r2/1e3}]] kohm (limit too strict)"; return 1 }
    if {$limit} { puts "PASS \[ls.drive_limit\] $cell $corner: $what; Y switches through [format %.4g [expr {$r1/1e3}]] kohm, stalls through [format %.4g [expr {$r2/1e3}]] kohm" } else {
        puts "PASS \[ls.drive_limit\] $cell $corner: $what (the table limit, no drive limit below it); Y switches through [format %.4g [expr {$r1/1e3}]] kohm"
    }
    return 0
}
# sourced (tests): procedures only
if {[file tail $argv0] ne "lslib.tcl"} return
switch -- [lindex $argv 0] {
    bench {
        if {[llength $argv] != 5} { lsl::die "usage: lslib.tcl bench CELL PEX CORNER OUTDIR" }
        lassign $argv - cell pex corner out
        lsl::supplies $corner
        if {![file readable $pex]} { lsl::die "cannot read $pex" }
        lsl::bench $cell $pex $corner $out
    }
    lib {
        set i [lsearch -exact $argv --]
        if {[llength $argv] < 6 || $i < 0} { lsl::die "usage: lslib.tcl lib CORNER OUT.lib DAT... -- LSDAT..." }
        lsl::lib [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 [expr {$i-1}]] [lrange $argv [expr {$i+1}] end]
    }
    libname { puts [lsl::libname [lindex $argv 1]] }
    verilog {
        if {[llength $argv] < 3} { lsl::die "usage: lslib.tcl verilog OUT.v TYPDAT..." }
        lsl::verilog [lindex $argv 1] [lrange $argv 2 end]
    }
    check {
        set args [lrange $argv 1 end]; set lef lib/dotaper_hv.lef
        if {[lindex $args 0] eq "-lef"} { set lef [lindex $args 1]; set args [lrange $args 2 end] }
        if {![llength $args]} { lsl::die "usage: lslib.tcl check [-lef LEF] LIB..." }
        if {![file readable $lef]} { lsl::die "cannot read $lef" }
        set rc 0
        foreach f $args { if {![file readable $f]} { lsl::die "cannot read $f" }; set rc [expr {$rc | [lsl::check $f $lef]}] }
        exit $rc
    }
    leakcheck {
        if {[llength $argv] < 3} { lsl::die "usage: lslib.tcl leakcheck LIB LSDAT..." }
        exit [lsl::leakcheck [lindex $argv 1] [lrange $argv 2 end]]
    }
    ipmissing {
        if {[llength $argv] < 2} { lsl::die "usage: lslib.tcl ipmissing LIB..." }
        set miss {}; set n 0
        foreach f [lrange $argv 1 end] {
            lassign [lsl::cells $f] g cells
            foreach {cell c} $cells {
                foreach p [libread::kids $c pin] { foreach t [libread::kids $p timing] { incr n [llength [libread::attr $t related_pin]] } }
                foreach a [lsl::ipmiss $c] { lappend miss "$cell $a [file tail $f]" }
            }
        }
        puts "[llength $miss] $n [join $miss {, }]"
    }
    drivecheck {
        if {[llength $argv] != 5} { lsl::die "usage: lslib.tcl drivecheck CELL PEX LIB OUTDIR" }
        lassign $argv - cell pex f out
        exit [lsl::drivecheck $cell $pex $f $out]
    }
    default { lsl::die "usage: lslib.tcl bench|lib|libname|verilog|check|leakcheck|ipmissing|drivecheck ..." }
}
