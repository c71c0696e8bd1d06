# Level-shifter views (issue 15): Liberty at our three corners, Verilog with specify, and a
# Liberty check. Delay tables from one ngspice run per cell and corner on the C-extracted
# netlist (3 input slews x 3 loads, one independent copy of the cell each, its own supplies);
# leakage per input state from the static windows of char/lscheck.tcl at the same corner.
#   tclsh char/lslib.tcl bench CELL PEX CORNER OUTDIR      -> OUTDIR/CELL.dat
#   tclsh char/lslib.tcl lib CORNER OUT.lib DAT... -- LSDAT...  -> Liberty (DAT of that corner)
#   tclsh char/lslib.tcl verilog OUT.v TYPDAT...               -> Verilog models (typ delays)
#   tclsh char/lslib.tcl check LIB...                          -> PASS/FAIL per library
# CORNER: typ (mos_tt, VDD 3.3, VDDL 1.2, 25 C), slow (mos_ss, 3.0, 1.08, 125 C),
#         fast (mos_ff, 3.6, 1.32, -40 C): VDD and temperature as tech/template.tcl.
source [file dirname [info script]]/../flow/spice.tcl
namespace eval lsl {
    variable vddl {typ 1.2 slow 1.08 fast 1.32}
    variable lscorner {typ tt_25 slow ss_125 fast ff_m40}
    variable slews {0.05 0.2 0.8}
    variable loads1 {0.005 0.02 0.08}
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
    lassign [lsl::supplies $corner] lib vdd vl temp
    set up [lsl::up $cell]
    set vin [expr {$up ? $vl : $vdd}]; set vout [expr {$up ? $vdd : $vl}]
    set t1 1e-9; set t2 11e-9; set tend 21e-9
    set d "* lslib $cell $corner\n[spice::header $corner].include [file normalize $pex]\n"
    set m ""; set k 0
    foreach s $lsl::slews {
        set r [expr {$s*1e-9/0.6}]
        foreach c $lsl::loads1 {
            set cl [expr {$c*[lsl::drive $cell]}]
            append d "VL$k l$k 0 $vl\nVH$k h$k 0 $vdd\nVA$k a$k 0 PWL(0 0 $t1 0 [expr {$t1+$r}] $vin $t2 $vin [expr {$t2+$r}] 0)\n"
            append d "X$k a$k y$k l$k h$k 0 $cell\nC$k y$k 0 ${cl}p\n"
            set hi [expr {$vin/2}]; set ho [expr {$vout/2}]; set o20 [expr {0.2*$vout}]; set o80 [expr {0.8*$vout}]
            append m "meas tran dr$k trig v(a$k) val=$hi rise=1 targ v(y$k) val=$ho rise=1\n"
            append m "meas tran df$k trig v(a$k) val=$hi fall=1 targ v(y$k) val=$ho fall=1\n"
            append m "meas tran tr$k trig v(y$k) val=$o20 rise=1 targ v(y$k) val=$o80 rise=1\n"
            append m "meas tran tf$k trig v(y$k) val=$o80 fall=1 targ v(y$k) val=$o20 fall=1\n"
            append m "meas tran q$k integ i(VA$k) from=$t1 to=$t2\n"
            incr k
        }
    }
    append d ".control\ntran 20p $tend\n$m.endc\n.end\n"
    file mkdir $out
    set f [open $out/${cell}_$corner.sp w]; puts $f $d; close $f
    set res [spice::run $out ${cell}_$corner.sp]
    set vals {}
    for {set i 0} {$i < $k} {incr i} {
        foreach v {dr df tr tf q} {
            if {![dict exists $res $v$i]} { lsl::die "$cell $corner: measurement $v$i failed (see $out/${cell}_$corner.log)" }
        }
        lappend vals [list [expr {[dict get $res dr$i]*1e9}] [expr {[dict get $res df$i]*1e9}] \
            [expr {[dict get $res tr$i]*1e9}] [expr {[dict get $res tf$i]*1e9}] [expr {abs([dict get $res q$i])/$vin*1e12}]]
    }
    set f [open $out/$cell.dat w]; puts $f [list cell $cell corner $corner vin $vin vout $vout vals $vals]; close $f
}
proc lsl::slurp {f} { set fd [open $f]; set t [::read $fd]; close $fd; return [string trim $t] }
proc lsl::num {x} { format %.5g $x }
proc lsl::row {l} { join [lmap x $l { lsl::num $x }] ", " }
proc lsl::table {name idx1 idx2 vals col} {
    set n [llength $idx2]; set rows {}
    for {set i 0} {$i < [llength $idx1]} {incr i} {
        lappend rows "\"[lsl::row [lmap v [lrange $vals [expr {$i*$n}] [expr {$i*$n+$n-1}]] { lindex $v $col }]]\""
    }
    return "        $name (ls_delay) {\n          index_1 (\"[lsl::row $idx1]\");\n          index_2 (\"[lsl::row $idx2]\");\n          values ( [join $rows {, }] );\n        }\n"
}
# size of the cell from its LEF
proc lsl::area {cell} {
    set t [lsl::slurp build/cells/$cell/cell.lef]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { lsl::die "no SIZE in build/cells/$cell/cell.lef" }
    return [format %.4f [expr {$w*$h}]]
}
proc lsl::lib {corner out dats lsdats} {
    lassign [lsl::supplies $corner] lib vdd vl temp
    set name [lsl::libname $corner]
    set o "/* $name: Dotaper level shifters (lsup_hv: VDDL -> VDD, lsdn_hv: VDD -> VDDL), corner $corner\n"
    append o "   ($lib, VDD $vdd V, VDDL $vl V, $temp C). Generated by char/lslib.tcl from ngspice runs of the\n"
    append o "   C-extracted netlists; leakage from char/lscheck.tcl. do not edit. */\n"
    append o "library ($name) {\n  delay_model : table_lookup;\n  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n"
    append o "  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
    foreach p {input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall output_threshold_pct_rise} { append o "  $p : 50;\n" }
    foreach p {slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise} { append o "  $p : 20;\n" }
    foreach p {slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise} { append o "  $p : 80;\n" }
    append o "  slew_derate_from_library : 1;\n  nom_process : 1;\n  nom_temperature : $temp;\n  nom_voltage : $vdd;\n"
    append o "  voltage_map (VDD, $vdd);\n  voltage_map (VDDL, $vl);\n  voltage_map (VSS, 0);\n"
    append o "  operating_conditions ($corner) {\n    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  }\n  default_operating_conditions : $corner;\n"
    append o "  lu_table_template (ls_delay) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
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
        set up [lsl::up $cell]
        set inr [expr {$up ? "VDDL" : "VDD"}]; set outr [expr {$up ? "VDD" : "VDDL"}]
        set vi [expr {$up ? $vl : $vdd}]; set vo [expr {$up ? $vdd : $vl}]
        set vals [dict get $d vals]
        set loads [lmap c $lsl::loads1 { expr {$c*[lsl::drive $cell]} }]
        set cin [expr {[tcl::mathop::+ {*}[lmap v $vals { lindex $v 4 }]]/[llength $vals]}]
        # leakage per state: the lscheck copy at this corner's supply pair (all supply currents)
        set ld [dict get $leak $cell]; set kk ""
        dict for {k c} [dict get $ld copies] { if {abs([dict get $c vl]-$vl) < 1e-9 && abs([dict get $c vh]-$vdd) < 1e-9} { set kk $k } }
        if {$kk eq ""} { lsl::die "$cell: no lscheck copy at VDDL $vl / VDD $vdd" }
        set r [dict get $ld res]
        set lp {}
        foreach st {lo hi} {
            lappend lp [expr {(abs([dict get $r ih${kk}_$st])*$vdd + abs([dict get $r il${kk}_$st])*$vl)*1e12}]
        }
        append o "  cell ($cell) {\n    area : [lsl::area $cell];\n    cell_footprint : \"[expr {$up ? "lsup" : "lsdn"}]\";\n"
        append o "    is_level_shifter : true;\n    level_shifter_type : [expr {$up ? "LH" : "HL"}];\n"
        append o "    input_voltage_range ([expr {$up ? "1.08, 1.32" : "3.0, 3.6"}]);\n    output_voltage_range ([expr {$up ? "3.0, 3.6" : "1.08, 1.32"}]);\n"
        append o "    cell_leakage_power : [lsl::num [expr {([lindex $lp 0]+[lindex $lp 1])/2}]];\n"
        foreach st {lo hi} w {!A A} p $lp { append o "    leakage_power () {\n      when : \"$w\";\n      value : [lsl::num $p];\n    }\n" }
        append o "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n"
        if {$up} { append o "      std_cell_main_rail : true;\n" }
        append o "    }\n    pg_pin (VDDL) {\n      pg_type : primary_power;\n      voltage_name : \"VDDL\";\n"
        if {!$up} { append o "      std_cell_main_rail : true;\n" }
        append o "    }\n    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }\n"
        append o "    pin (A) {\n      direction : input;\n      related_power_pin : $inr;\n      related_ground_pin : VSS;\n"
        append o "      level_shifter_data_pin : true;\n      input_voltage_range ([expr {$up ? "1.08, 1.32" : "3.0, 3.6"}]);\n      capacitance : [lsl::num $cin];\n    }\n"
        append o "    pin (Y) {\n      direction : output;\n      function : \"A\";\n      related_power_pin : $outr;\n      related_ground_pin : VSS;\n"
        append o "      power_down_function : \"!VDD + !VDDL + VSS\";\n      output_voltage_range ([expr {$up ? "3.0, 3.6" : "1.08, 1.32"}]);\n"
        append o "      max_capacitance : [lsl::num [lindex $loads end]];\n      timing () {\n        related_pin : \"A\";\n        timing_sense : positive_unate;\n"
        append o [lsl::table cell_rise $lsl::slews $loads $vals 0] [lsl::table cell_fall $lsl::slews $loads $vals 1]
        append o [lsl::table rise_transition $lsl::slews $loads $vals 2] [lsl::table fall_transition $lsl::slews $loads $vals 3]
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
proc lsl::check {f} {
    set t [lsl::slurp $f]
    set bad {}
    foreach v {VDD VDDL VSS} { if {![regexp "voltage_map \\($v," $t]} { lappend bad "library: no voltage_map of $v" } }
    set cells [regexp -all -inline -indices {\n  cell \(([^)]+)\) \{} $t]
    if {![llength $cells]} { lappend bad "no cell" }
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
    puts "PASS lslib [file tail $f]: [expr {[llength $cells]/2}] level shifters with voltage_map, pg_pins, related power/ground pins, type and voltage ranges"
    return 0
}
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
        if {[llength $argv] < 2} { lsl::die "usage: lslib.tcl check LIB..." }
        set rc 0
        foreach f [lrange $argv 1 end] { if {![file readable $f]} { lsl::die "cannot read $f" }; set rc [expr {$rc | [lsl::check $f]}] }
        exit $rc
    }
    default { lsl::die "usage: lslib.tcl bench|lib|libname|verilog|check ..." }
}
