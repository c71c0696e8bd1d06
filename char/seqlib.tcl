# Liberty group of a sequential cell (issue 14), from its CELL.dat (char/seqbench.tcl).
# Sourced by char/liberty.tcl (lib::cell calls lib::seqcell for a cell of kind seq).
#   ff:    ff (IQ, IQN) { next_state clocked_on clear [preset clear_preset_var1/2] }, CLK->Q/Q_N
#          rising_edge, RESET_B->Q/Q_N clear (SET_B preset), D setup_rising/hold_rising,
#          RESET_B (SET_B) recovery_rising/removal_rising, min_pulse_width on CLK and RESET_B (SET_B)
#   latch: latch (IQ, IQN) { enable data_in }, GATE->Q rising_edge, D->Q combinational,
#          D setup_falling/hold_falling, GATE min_pulse_width_high
#   icg:   clock_gating_integrated_cell "latch_posedge" with the latch as latch (IQ, IQN)
#          { enable "!CLK"; data_in "GATE" }, GCLK = CLK & IQ (clock_gate_* pin attributes),
#          CLK->GCLK combinational, GATE setup_rising/hold_rising
# Constraint tables: constraint_template_2x2 (constrained-pin slew x related-pin slew).
proc lib::seqcell {d} {
    set cell [dict get $d cell]
    set s [seq::spec $cell]; set type [dict get $s type]
    lassign [char::size $cell] w h
    set o "  cell ($cell) {\n    area : [format %.4f [expr {$w*$h}]];\n    cell_footprint : \"[char::footprint $cell]\";\n"
    set lk [dict values [dict get $d leak]]
    append o "    cell_leakage_power : [num [expr {[tcl::mathop::+ {*}$lk]/double([llength $lk])}]];\n"
    dict for {wh p} [dict get $d leak] {
        append o "    leakage_power () {\n      value : [num $p];\n      when : \"$wh\";\n      related_pg_pin : \"VDD\";\n    }\n"
    }
    append o [pg]
    switch $type {
        ff {
            append o "    ff (IQ, IQN) {\n      next_state : \"[dict get $s data]\";\n      clocked_on : \"[dict get $s clock]\";\n      clear : \"![dict get $s clear]\";\n"
            if {[dict exists $s preset]} {
                # both asserted: both outputs low (char/seq.tcl, checked by flow/seqcheck.tcl)
                append o "      preset : \"![dict get $s preset]\";\n      clear_preset_var1 : L;\n      clear_preset_var2 : L;\n"
            }
            append o "    }\n"
            set funcs [list [lindex [dict get $s outs] 0] IQ [lindex [dict get $s outs] 1] IQN]
        }
        latch {
            append o "    latch (IQ, IQN) {\n      enable : \"[dict get $s enable]\";\n      data_in : \"[dict get $s data]\";\n    }\n"
            set funcs [list [dict get $s outs] IQ]
        }
        icg {
            append o "    clock_gating_integrated_cell : \"latch_posedge\";\n"
            append o "    latch (IQ, IQN) {\n      enable : \"![dict get $s clock]\";\n      data_in : \"[dict get $s enable]\";\n    }\n"
            set funcs [list [dict get $s outs] "([dict get $s clock] & IQ)"]
        }
    }
    set dr [char::drive $cell]
    set slews [dict get $d slews]; set loads [dict get $d loads]; set cs [dict get $d cslews]
    foreach {out fn} $funcs {
        append o "    pin ($out) {\n      direction : output;\n      function : \"$fn\";\n"
        if {$type eq "icg"} { append o "      clock_gate_out_pin : true;\n      state_function : \"$fn\";\n" }
        append o "      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";\n"
        append o "      max_capacitance : [num [lindex $loads end]];\n      max_transition : [num [lindex $slews end]];\n"
        foreach {ai a} [dict get $d arcs] {
            if {[dict get $a out] ne $out} continue
            append o "      timing () {\n        related_pin : \"[dict get $a in]\";\n        timing_sense : [dict get $a sense];\n        timing_type : [dict get $a type];\n"
            foreach k {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $a $k]} { append o [table "        " $k delay_template_7x7_x$dr $slews $loads [dict get $a $k]] }
            }
            append o "      }\n"
        }
        foreach {ai a} [dict get $d arcs] {
            if {[dict get $a out] ne $out} continue
            append o "      internal_power () {\n        related_pin : \"[dict get $a in]\";\n        related_pg_pin : \"VDD\";\n"
            foreach k {rise_power fall_power} {
                if {[dict exists $a $k]} { append o [table "        " $k power_template_7x7_x$dr $slews $loads [dict get $a $k]] }
            }
            append o "      }\n"
        }
        append o "    }\n"
    }
    set cons [dict get $d constraints]
    foreach p [seq::ins $cell] {
        lassign [dict get $d pincap $p] cr cf rmin rmax fmin fmax
        append o "    pin ($p) {\n      direction : input;\n      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";\n"
        if {$type in {ff icg} && $p eq [dict get $s clock]} { append o "      clock : true;\n" }
        if {$type eq "latch" && $p eq [dict get $s enable]} { append o "      clock : true;\n" }
        if {$type eq "icg"} {
            if {$p eq [dict get $s clock]} { append o "      clock_gate_clock_pin : true;\n" } else { append o "      clock_gate_enable_pin : true;\n" }
        }
        append o "      capacitance : [num [expr {($cr+$cf)/2}]];\n      rise_capacitance : [num $cr];\n      fall_capacitance : [num $cf];\n"
        append o "      rise_capacitance_range ([num $rmin], [num $rmax]);\n      fall_capacitance_range ([num $fmin], [num $fmax]);\n"
        append o "      max_transition : [num [lindex $slews end]];\n"
        if {[dict exists $d pinpower $p]} {
            # the pin's own energy per edge with no output moving (char/seqbench.tcl, seqb::pindefs):
            # the clock pin's on every edge (no when; its arcs hold the rest of an edge that moves
            # an output), a data pin's in the state it was measured in
            lassign [dict get $d pinpower $p] pr pf w
            append o "      internal_power () {\n        related_pg_pin : \"VDD\";\n"
            if {$w ne ""} { append o "        when : \"$w\";\n" }
            append o [table "        " rise_power passive_power_template_7 $slews "" $pr]
            append o [table "        " fall_power passive_power_template_7 $slews "" $pf]
            append o "      }\n"
        }
        foreach c $cons {
            if {[dict get $c pin] ne $p || ![string match mpw_* [dict get $c type]]} continue
            append o "      min_pulse_width_[string range [dict get $c type] 4 end] : [num [dict get $c value]];\n"
        }
        # constraint groups: one timing group per (type, related pin), rise/fall tables
        set groups {}
        foreach c $cons {
            if {[dict get $c pin] ne $p || [string match mpw_* [dict get $c type]]} continue
            dict set groups [list [dict get $c type] [dict get $c related]] [dict get $c edge] [dict get $c cs] [dict get $c rs] [dict get $c value]
        }
        dict for {key g} $groups {
            lassign $key ty rel
            append o "      timing () {\n        related_pin : \"$rel\";\n        timing_type : $ty;\n"
            foreach e {rise fall} {
                if {![dict exists $g $e]} continue
                set vals {}
                foreach a $cs { foreach b $cs { lappend vals [dict get $g $e $a $b] } }
                append o [table "        " ${e}_constraint constraint_template_2x2 $cs $cs $vals]
            }
            append o "      }\n"
        }
        append o "    }\n"
    }
    append o "  }\n"
    return $o
}
