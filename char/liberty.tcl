# Dotaper Liberty writer.
#   tclsh char/liberty.tcl cell  CELL.dat OUT.lib     -> one cell group (fragment)
#   tclsh char/liberty.tcl merge CORNER OUT.lib FRAG.lib ...  -> library file
# Units as the kit's sg13g2_stdcell Liberty: ns, pF, V, uA, pW (leakage); internal
# energy in pJ (capacitive_load_unit x voltage_unit^2). Thresholds 50 % delay,
# 20-80 % slew. Every number comes from a CELL.dat written by char/bench.tcl.
source [file dirname [info script]]/common.tcl
source [file dirname [info script]]/../flow/decap.tcl

namespace eval lib {}
source [file dirname [info script]]/seqlib.tcl
proc lib::num {x} {
    set s [format %.6g $x]
    if {$s eq "-0"} { set s 0 }
    return $s
}
proc lib::csv {l} { join [lmap x $l { num $x }] ", " }
proc lib::table {ind name tmpl idx1 idx2 vals} {
    set o "$ind$name ($tmpl) {\n$ind  index_1 (\"[csv $idx1]\");\n"
    if {$idx2 ne ""} {
        append o "$ind  index_2 (\"[csv $idx2]\");\n$ind  values ( \\\n"
        set n [llength $idx2]; set rows {}
        for {set i 0} {$i < [llength $idx1]} {incr i} {
            lappend rows "$ind    \"[csv [lrange $vals [expr {$i*$n}] [expr {$i*$n+$n-1}]]]\""
        }
        append o "[join $rows ", \\\n"] \\\n$ind  );\n"
    } else {
        append o "$ind  values (\"[csv $vals]\");\n"
    }
    append o "$ind}\n"
}
proc lib::when {ins vec} {
    join [lmap p $ins b $vec { expr {$b ? $p : "!$p"} }] &
}
# condition on the other inputs under which pin P toggles no output (the states whose
# input-pin energy char/bench.tcl measures); "" if that holds in every state
proc lib::pinwhen {tt p} {
    set ins [dict get $tt ins]; set pidx [lsearch -exact $ins $p]
    set others [lreplace $ins $pidx $pidx]
    set terms {}
    foreach r [dict get $tt rows] {
        set v [lindex $r 0]
        if {[lindex $v $pidx] != 0} continue
        if {[char::eval_tt $tt $v] eq [char::eval_tt $tt [lreplace $v $pidx $pidx 1]]} {
            lappend terms [when $others [lreplace $v $pidx $pidx]]
        }
    }
    if {[llength $terms] == (1 << [llength $others])} { return "" }
    if {[llength $terms] == 1} { return [lindex $terms 0] }
    return [join [lmap t $terms { expr {"($t)"} }] |]
}
proc lib::pg {} {
    return "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }\n    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }\n"
}
proc lib::cell {datf} {
    set d [string trim [char::readfile $datf]]
    set cell [dict get $d cell]
    lassign [char::size $cell] w h
    set kind [dict get $d kind]
    if {$kind eq "seq"} { return [seqcell $d] }
    set o "  cell ($cell) {\n    area : [format %.4f [expr {$w*$h}]];\n    cell_footprint : \"[char::footprint $cell]\";\n"
    set leak [dict get $d leak]
    set lk [dict values $leak]
    append o "    cell_leakage_power : [num [expr {[tcl::mathop::+ {*}$lk]/double([llength $lk])}]];\n"
    if {$kind eq "antenna"} {
        # antenna diode: no function, no timing; pin A is an input load (its measured
        # capacitance: wiring and the reverse-biased dantenna junction, char/bench.tcl antcap)
        lassign [dict get $d pincap A] cr cf rmin rmax fmin fmax
        append o "    dont_touch : true;\n    dont_use : true;\n    antenna_diode_type : ground;\n" [pg]
        append o "    pin (A) {\n      direction : input;\n      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";\n"
        append o "      capacitance : [num [expr {($cr+$cf)/2}]];\n      rise_capacitance : [num $cr];\n      fall_capacitance : [num $cf];\n"
        append o "      rise_capacitance_range ([num $rmin], [num $rmax]);\n      fall_capacitance_range ([num $fmin], [num $fmax]);\n"
        append o "    }\n  \}\n"
        return $o
    }
    set flag [dict get {tap is_physical_only fill is_filler_cell decap is_decap_cell logic ""} $kind]
    if {$flag ne ""} {
        append o "    dont_touch : true;\n    dont_use : true;\n    $flag : true;\n"
        if {$kind eq "decap"} {
            # the capacitance the cell states for this corner (cells/<cell>/<cell>.decap, fF -> pF),
            # the value flow/dccheck.tcl holds the extracted cell to
            set st [decap::stated $char::root/cells/$cell/$cell.decap]
            append o "    decap_capacitance : [num [expr {[dict get $st [dict get $d corner]]*1e-3}]];\n"
        }
        append o [pg] "  \}\n"
        return $o
    }
    # clock cells (cells/<cell>/<cell>.clk: rise/fall balanced, flow/clkbal.tcl): for CTS
    if {[file exists $char::root/cells/$cell/$cell.clk]} { append o "    is_clock_cell : true;\n" }
    set tt [char::tt $cell]
    set ins [dict get $tt ins]
    if {[llength $ins]} {
        dict for {vec p} $leak {
            append o "    leakage_power () {\n      value : [num $p];\n      when : \"[when $ins $vec]\";\n      related_pg_pin : \"VDD\";\n    }\n"
        }
    }
    append o [pg]
    set dr [char::drive $cell]
    set slews [dict get $d slews]; set loads [dict get $d loads]
    set smax [lindex $slews end]
    foreach out [dict get $tt outs] {
        append o "    pin ($out) {\n      direction : output;\n      function : \"[char::func $tt $out liberty]\";\n"
        append o "      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";\n"
        if {[llength $ins]} {
            append o "      max_capacitance : [num [lindex $loads end]];\n      max_transition : [num $smax];\n"
        }
        if {[dict exists $d arcs]} {
            foreach {ai a} [dict get $d arcs] {
                if {[dict get $a out] ne $out} continue
                append o "      timing () {\n        related_pin : \"[dict get $a in]\";\n        timing_sense : [dict get $a sense];\n        timing_type : combinational;\n"
                if {[dict exists $a when]} { append o "        when : \"[char::cond [dict get $a when] liberty]\";\n        sdf_cond : \"[char::cond [dict get $a when] verilog]\";\n" }
                foreach k {cell_rise rise_transition cell_fall fall_transition} {
                    append o [table "        " $k delay_template_7x7_x$dr $slews $loads [dict get $a $k]]
                }
                append o "      }\n"
            }
            foreach {ai a} [dict get $d arcs] {
                if {[dict get $a out] ne $out} continue
                append o "      internal_power () {\n        related_pin : \"[dict get $a in]\";\n        related_pg_pin : \"VDD\";\n"
                if {[dict exists $a when]} { append o "        when : \"[char::cond [dict get $a when] liberty]\";\n" }
                foreach k {rise_power fall_power} {
                    append o [table "        " $k power_template_7x7_x$dr $slews $loads [dict get $a $k]]
                }
                append o "      }\n"
            }
        }
        append o "    }\n"
    }
    foreach p $ins {
        lassign [dict get $d pincap $p] cr cf rmin rmax fmin fmax
        append o "    pin ($p) {\n      direction : input;\n      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";\n"
        append o "      capacitance : [num [expr {($cr+$cf)/2}]];\n      rise_capacitance : [num $cr];\n      fall_capacitance : [num $cf];\n"
        append o "      rise_capacitance_range ([num $rmin], [num $rmax]);\n      fall_capacitance_range ([num $fmin], [num $fmax]);\n"
        append o "      max_transition : [num $smax];\n"
        if {[dict exists $d pinpower $p]} {
            lassign [dict get $d pinpower $p] pr pf
            append o "      internal_power () {\n        related_pg_pin : \"VDD\";\n"
            # measured on the states where the pin does not switch the output (char/bench.tcl):
            # say so, or OpenSTA adds it to the arc energy on every edge (double count of
            # e.g. the internal inverter of nand2b)
            set w [pinwhen $tt $p]
            if {$w ne ""} { append o "        when : \"$w\";\n" }
            append o [table "        " rise_power passive_power_template_7 $slews "" $pr]
            append o [table "        " fall_power passive_power_template_7 $slews "" $pf]
            append o "      }\n"
        }
        append o "    }\n"
    }
    append o "  }\n"
    return $o
}
proc lib::merge {corner frags} {
    lassign [spice::corner $corner] model vdd temp
    set name [char::libbase $corner]
    set body ""; set drives {}
    foreach f $frags {
        set t [char::readfile $f]
        append body $t
        foreach {- x} [regexp -all -inline {template_7x7_x([0-9]+)} $t] { dict set drives $x 1 }
    }
    set s $char::slews
    set o "/* $name: Dotaper 3.3 V thick-oxide standard cells for IHP SG13G2, corner $corner\n"
    append o "   ($model, VDD $vdd V, $temp C). Generated by char/liberty.tcl from ngspice runs of the\n"
    append o "   C-extracted cell netlists (char/bench.tcl); do not edit. Internal energy in pJ:\n"
    append o "   an arc's rise_power/fall_power is the VDD energy of its edge, less C*VDD^2 of the load when\n"
    append o "   the output rises, less the related pin's own internal_power of that edge where that has no\n"
    append o "   when (a sequential cell's clock pin, counted on every edge); two outputs moving on one edge:\n"
    append o "   on the rising output's arc. An input pin's internal_power is its VDD energy per edge with\n"
    append o "   no output moving, in the state its when names (a clock pin: data equal to the stored value,\n"
    append o "   the mean over stored 0 and 1). */\n"
    append o "library ($name) {\n"
    append o "  comment : \"Dotaper, generated from post-extraction ngspice characterization\";\n"
    append o "  delay_model : table_lookup;\n  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n"
    append o "  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
    append o "  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n  default_inout_pin_cap : 0;\n  default_input_pin_cap : 0;\n  default_output_pin_cap : 0;\n"
    append o "  default_leakage_power_density : 0;\n  default_max_transition : [lib::num [lindex $s end]];\n"
    append o "  in_place_swap_mode : match_footprint;\n"
    foreach k {input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall output_threshold_pct_rise} { append o "  $k : 50;\n" }
    foreach k {slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise} { append o "  $k : 20;\n" }
    foreach k {slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise} { append o "  $k : 80;\n" }
    append o "  slew_derate_from_library : 1;\n"
    append o "  nom_process : 1;\n  nom_temperature : $temp;\n  nom_voltage : $vdd;\n"
    append o "  voltage_map (VDD, $vdd);\n  voltage_map (VSS, 0);\n"
    append o "  operating_conditions ($name) {\n    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  }\n"
    append o "  default_operating_conditions : $name;\n"
    foreach dr [lsort -integer [dict keys $drives]] {
        set l [lmap c $char::loads1 { expr {$c*$dr} }]
        append o "  lu_table_template (delay_template_7x7_x$dr) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
        append o "    index_1 (\"[lib::csv $s]\");\n    index_2 (\"[lib::csv $l]\");\n  }\n"
        append o "  power_lut_template (power_template_7x7_x$dr) {\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
        append o "    index_1 (\"[lib::csv $s]\");\n    index_2 (\"[lib::csv $l]\");\n  }\n"
    }
    if {[string first constraint_template_2x2 $body] >= 0} {
        # sequential cells (char/seqlib.tcl): constrained-pin slew x related-pin slew
        source [file dirname [info script]]/seqbench.tcl
        set c [lib::csv $seqb::cslews]
        append o "  lu_table_template (constraint_template_2x2) {\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
        append o "    index_1 (\"$c\");\n    index_2 (\"$c\");\n  }\n"
    }
    if {[string first "decap_capacitance :" $body] >= 0} {
        append o "  /* decap_capacitance: the capacitance VDD-VSS a decap cell states, pF (cells/<cell>/<cell>.decap;\n"
        append o "     the DC check, flow/dccheck.tcl, holds the extracted cell to it within the stated tolerance) */\n"
        append o "  define (decap_capacitance, cell, float);\n"
    }
    append o "  power_lut_template (passive_power_template_7) {\n    variable_1 : input_transition_time;\n    index_1 (\"[lib::csv $s]\");\n  }\n"
    append o $body
    append o "}\n"
    return $o
}

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} {
    set mode [lindex $argv 0]
    if {$mode eq "cell" && [llength $argv] == 3} {
        if {[catch {char::writefile [lindex $argv 2] [lib::cell [lindex $argv 1]]} e]} { char::die $e }
    } elseif {$mode eq "merge" && [llength $argv] >= 4} {
        if {[catch {char::writefile [lindex $argv 2] [lib::merge [lindex $argv 1] [lrange $argv 3 end]]} e]} { char::die $e }
    } else { char::die "usage: liberty.tcl cell CELL.dat OUT | merge CORNER OUT FRAG..." }
}
