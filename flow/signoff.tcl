# flow/signoff.tcl: the sign-off spec (spec/signoff.tsv, a copy of the shared spec) for the project's
# timing flows (issue 49). Sourced by the STA scripts (flow/block/sta.tcl, flow/orfs/sta.tcl,
# flow/orfs/rcx.tcl), which take the corners, their RC rule sets, the derates, the clock and design
# limits and the I/O constraints from here; and run as a check of what a flow really used:
#   tclsh flow/signoff.tcl check FLOW SDC RECORD [SPEC]
#     SDC     the constraints the flow's tool wrote (OpenSTA write_sdc: the block's STA, ORFS's
#             6_final.sdc), or the design's own SDC file where nothing was written
#     RECORD  what the flow's scripts used besides the SDC (written by them, one fact per line):
#               ports in|out|clock NAME...    the design's ports (every output must carry the load)
#               corner C LIBERTY RCRULES      a corner the flow timed: its Liberty and RC rule set
#               setup C... / hold C...        the corners whose setup / hold slack it signs off
#   One PASS/FAIL line per spec row checked, naming the flow and the row; UNMET lines for rows that
#   cannot be met here (a corner of the spec without a Liberty in lib/), and the last line
#   "signoff FLOW: N rows checked, M differ, K unmet". Exit 1 on a differing row, 2 on bad input.
namespace eval so {
    variable root [file normalize [file dirname [info script]]/..]
    variable spec {}
    # two numbers agree when within this (relative): the SDC writers print 4
    # decimals, so a derate of 1.049 or 1.051 against 1.05 differs
    variable rtol 1e-6
    # the rows every flow's constraints and scripts are compared with
    variable keys {derate.late derate.early clock.uncertainty.setup clock.uncertainty.hold clock.max_transition
                   design.max_transition design.max_fanout io.delay_fraction io.input_transition io.output_load
                   check.setup check.hold}
}
# the spec as a dict key -> value; an unreadable file, a row without three columns, a key twice or
# a row the flows need missing is an error naming it
proc so::load {{f ""}} {
    variable spec; variable root; variable keys
    if {$f eq ""} { set f $root/spec/signoff.tsv }
    if {![file readable $f]} { error "cannot read the sign-off spec $f" }
    set fd [open $f]; set t [read $fd]; close $fd
    set d [dict create]; set n 0
    foreach l [split $t \n] {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set c [split $l \t]
        if {[llength $c] < 3 || [string trim [lindex $c 0]] eq "" || [string trim [lindex $c 1]] eq ""} { error "$f:$n: not KEY<TAB>VALUE<TAB>MEANING" }
        set k [string trim [lindex $c 0]]
        if {[dict exists $d $k]} { error "$f:$n: $k given twice" }
        dict set d $k [string trim [lindex $c 1]]
    }
    foreach k $keys { if {![dict exists $d $k]} { error "$f: no row $k" } }
    foreach k [dict keys $d] {
        if {[regexp {^(derate|clock|design|io)\.} $k] && ![string is double -strict [dict get $d $k]]} { error "$f: $k = '[dict get $d $k]' is not a number" }
    }
    foreach c [so::corners $d] {
        foreach x {liberty rc} { if {![dict exists $d corner.$c.$x]} { error "$f: no row corner.$c.$x" } }
    }
    set spec $d
    return $d
}
proc so::get {k} { variable spec; if {![dict exists $spec $k]} { error "sign-off spec: no row $k" }; dict get $spec $k }
proc so::corners {{d ""}} {
    variable spec; if {$d eq ""} { set d $spec }
    set out {}
    foreach k [dict keys $d] { if {[regexp {^corner\.([^.]+)\.liberty$} $k -> c]} { lappend out $c } }
    return $out
}
# the kit's OpenRCX rule set of corner C (corner.C.rc: nom, max, min)
proc so::rules {c} { return $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.[so::get corner.$c.rc].magic.rules }
# the Liberty of corner C in folder DIR ("" when there is none: a corner not characterised)
proc so::liberty {c dir} { set f $dir/[so::get corner.$c.liberty].lib; expr {[file exists $f] ? $f : ""} }
proc so::same {a b} { variable rtol; expr {[string is double -strict $a] && abs($a - $b) <= $rtol*abs($b)} }
# apply the spec's constraints in the running OpenSTA (after create_clock): derates, clock
# uncertainty, limits, I/O delays as a fraction of CLOCK's period, input transition, output load
proc so::apply {clock} {
    set T [get_property [get_clocks $clock] period]
    set_timing_derate -late [so::get derate.late]
    set_timing_derate -early [so::get derate.early]
    set_clock_uncertainty -setup [so::get clock.uncertainty.setup] [all_clocks]
    set_clock_uncertainty -hold [so::get clock.uncertainty.hold] [all_clocks]
    set_max_transition [so::get clock.max_transition] -clock_path [all_clocks]
    set_max_transition [so::get design.max_transition] [current_design]
    set_max_fanout [so::get design.max_fanout] [current_design]
    set io [expr {$T*[so::get io.delay_fraction]}]
    set ins [all_inputs -no_clocks]
    if {[llength $ins]} {
        set_input_delay $io -clock $clock $ins
        set_input_transition [so::get io.input_transition] $ins
    }
    set_output_delay $io -clock $clock [all_outputs]
    set_load [so::get io.output_load] [all_outputs]
}
# the record a flow writes: its ports (OpenSTA), corners, and the corners it signs off
proc so::record {f corners setup hold} {
    set fd [open $f w]
    foreach {d what} {in input out output} {
        set ps {}
        foreach p [get_ports *] { if {[get_property $p direction] eq $what} { lappend ps [get_full_name $p] } }
        puts $fd "ports $d [lsort $ps]"
    }
    set cp {}
    foreach c [all_clocks] { foreach s [get_property $c sources] { lappend cp [get_full_name $s] } }
    puts $fd "ports clock [lsort -unique $cp]"
    foreach {c lib rules} $corners { puts $fd "corner $c $lib $rules" }
    puts $fd "setup $setup"
    puts $fd "hold $hold"
    close $fd
}

# ---- the check: an SDC read by a Tcl interpreter whose SDC commands only record what they set ----
proc so::sdcread {f} {
    if {![file readable $f]} { error "cannot read the SDC $f" }
    set i [interp create -safe]
    set r [dict create clocks {} derate {} unc {} mtclk {} mtdes {} mfo {} idel {} odel {} itr {} load {}]
    $i eval [list set ::r $r]
    $i eval {
        proc opts {args} {
            # split args into flags (a dict, flag -> value or 1) and the positional words
            set o [dict create]; set pos {}
            set valued {-period -name -clock -waveform -min_value -max_value}
            for {set k 0} {$k < [llength $args]} {incr k} {
                set a [lindex $args $k]
                if {[string match -* $a] && ![string is double -strict $a]} {
                    if {$a in $valued} { incr k; dict set o $a [lindex $args $k] } else { dict set o $a 1 }
                } else { lappend pos $a }
            }
            list $o $pos
        }
        proc get_ports {args} { lassign [opts {*}$args] o p; return [concat {*}$p] }
        proc get_pins {args} { lassign [opts {*}$args] o p; return [concat {*}$p] }
        proc get_clocks {args} { lassign [opts {*}$args] o p; return [lmap c [concat {*}$p] { string cat CLOCK: $c }] }
        proc get_nets {args} { lassign [opts {*}$args] o p; return [concat {*}$p] }
        proc all_inputs {args} { lassign [opts {*}$args] o p; return [expr {[dict exists $o -no_clocks] ? "ALL_INPUTS_NO_CLOCKS" : "ALL_INPUTS"}] }
        proc all_outputs {args} { return ALL_OUTPUTS }
        proc all_clocks {args} { return ALL_CLOCKS }
        proc current_design {args} { return DESIGN }
        proc create_clock {args} {
            lassign [opts {*}$args] o p
            if {![dict exists $o -period]} { error "create_clock without -period" }
            set n [expr {[dict exists $o -name] ? [dict get $o -name] : [lindex [concat {*}$p] 0]}]
            dict set ::r clocks $n [list [dict get $o -period] [concat {*}$p]]
        }
        proc set_timing_derate {args} {
            lassign [opts {*}$args] o p
            set v [lindex $p 0]
            set kinds {}
            foreach k {-cell_delay -net_delay -cell_check} { if {[dict exists $o $k]} { lappend kinds $k } }
            if {![llength $kinds]} { set kinds {-cell_delay -net_delay} }
            foreach e {-early -late} {
                if {[dict exists $o $e] || (![dict exists $o -early] && ![dict exists $o -late])} {
                    foreach k $kinds { dict lappend ::r derate [list [string range $e 1 end] [string range $k 1 end] $v] }
                }
            }
        }
        proc set_clock_uncertainty {args} {
            lassign [opts {*}$args] o p
            set v [lindex $p 0]
            foreach e {-setup -hold} {
                if {[dict exists $o $e] || (![dict exists $o -setup] && ![dict exists $o -hold])} { dict lappend ::r unc [list [string range $e 1 end] $v [lrange $p 1 end]] }
            }
        }
        proc set_max_transition {args} {
            lassign [opts {*}$args] o p
            set v [lindex $p 0]; set obj [concat {*}[lrange $p 1 end]]
            if {[dict exists $o -clock_path]} { dict lappend ::r mtclk [list $v $obj] } \
            elseif {$obj eq "DESIGN"} { dict lappend ::r mtdes $v } \
            else { dict lappend ::r mtobj [list $v $obj] }
        }
        proc set_max_fanout {args} { lassign [opts {*}$args] o p; dict lappend ::r mfo [list [lindex $p 0] [concat {*}[lrange $p 1 end]]] }
        proc set_input_delay {args} { lassign [opts {*}$args] o p; dict lappend ::r idel [list [lindex $p 0] [expr {[dict exists $o -clock] ? [dict get $o -clock] : ""}] [concat {*}[lrange $p 1 end]]] }
        proc set_output_delay {args} { lassign [opts {*}$args] o p; dict lappend ::r odel [list [lindex $p 0] [expr {[dict exists $o -clock] ? [dict get $o -clock] : ""}] [concat {*}[lrange $p 1 end]]] }
        proc set_input_transition {args} { lassign [opts {*}$args] o p; dict lappend ::r itr [list [lindex $p 0] [concat {*}[lrange $p 1 end]]] }
        proc set_load {args} { lassign [opts {*}$args] o p; dict lappend ::r load [list [lindex $p 0] [concat {*}[lrange $p 1 end]]] }
        # what else an SDC may hold: recorded as nothing (not compared with the spec)
        foreach c {set_units set_clock_transition set_propagated_clock set_clock_latency set_driving_cell set_false_path
                   set_multicycle_path set_max_delay set_min_delay set_case_analysis set_clock_groups set_disable_timing
                   set_max_capacitance set_load_unit set_wire_load_model set_operating_conditions set_drive
                   set_ideal_network set_dont_touch set_max_area group_path set_sense} { proc $c {args} {} }
    }
    set fd [open $f]; set text [read $fd]; close $fd
    if {[catch {$i eval $text} err]} { interp delete $i; error "$f: $err" }
    set r [$i eval {set ::r}]
    interp delete $i
    return $r
}
proc so::readrec {f} {
    if {![file readable $f]} { error "cannot read the flow's record $f" }
    set fd [open $f]; set t [read $fd]; close $fd
    set rec [dict create in {} out {} clock {} corners {} setup {} hold {}]
    set seen {}
    foreach l [split $t \n] {
        if {[string trim $l] eq ""} continue
        switch -- [lindex $l 0] {
            ports { dict set rec [lindex $l 1] [lrange $l 2 end]; lappend seen ports }
            corner { if {[llength $l] != 4} { error "$f: '$l' is not 'corner C LIBERTY RULES'" }; dict lappend rec corners [lrange $l 1 end] }
            setup - hold { dict set rec [lindex $l 0] [lrange $l 1 end]; lappend seen [lindex $l 0] }
            default { error "$f: unknown line '$l'" }
        }
    }
    foreach k {ports setup hold} { if {$k ni $seen} { error "$f: no '$k' line" } }
    if {![llength [dict get $rec corners]]} { error "$f: no corner line" }
    return $rec
}
# does the SDC object list OBJ cover every port of PORTS ("ALL_OUTPUTS" etc. cover them all)?
proc so::covers {objs ports all} {
    set miss {}
    # no port list (a design's own SDC checked before any run): only the whole set counts
    if {$ports eq "-"} { return [expr {$all in $objs ? {} : [list "all ($all)"]}] }
    foreach p $ports { if {$all ni $objs && $p ni $objs} { lappend miss $p } }
    return $miss
}
# compare: returns {checked differ unmet lines}
proc so::check {flow sdcf recf} {
    set s [so::sdcread $sdcf]
    # RECORD "-": a design's own SDC on its own (no run yet): the SDC rows only, against every port
    set static [expr {$recf eq "-"}]
    set rec [expr {$static ? [dict create in - out - clock {} corners {} setup {} hold {}] : [so::readrec $recf]}]
    set lines {}; set nchk 0; set ndif 0; set nun 0
    set ins [dict get $rec in]; set outs [dict get $rec out]; set cps [dict get $rec clock]
    set dins [expr {$static ? "-" : [lmap p $ins { expr {$p in $cps ? [continue] : $p} }]}]
    set v [list ::apply {{flow row ok msg} { upvar nchk nchk ndif ndif lines lines; incr nchk; if {!$ok} { incr ndif }; lappend lines "[expr {$ok ? "PASS" : "FAIL"}] signoff $flow $row: $msg" }}]
    # derates: every delay kind, early and late
    foreach e {late early} {
        set want [so::get derate.$e]; set bad {}; set kinds {}
        foreach d [dict get $s derate] {
            lassign $d de k val
            if {$de ne $e || $k eq "cell_check"} continue
            lappend kinds $k
            if {![so::same $val $want]} { lappend bad "$k $val" }
        }
        set miss [lmap k {cell_delay net_delay} { expr {$k in $kinds ? [continue] : $k} }]
        {*}$v $flow derate.$e [expr {![llength $bad] && ![llength $miss]}] [expr {[llength $bad] || [llength $miss] ? "spec $want; SDC [join [concat $bad [lmap k $miss {string cat "no " $k}]] {, }]" : "$want on cell and net delays"}]
    }
    # clock uncertainty on every clock
    set clks [dict keys [dict get $s clocks]]
    foreach e {setup hold} {
        set want [so::get clock.uncertainty.$e]; set bad {}; set got {}
        foreach u [dict get $s unc] {
            lassign $u ue val obj
            if {$ue ne $e} continue
            set obj [concat {*}$obj]
            foreach c [expr {"ALL_CLOCKS" in $obj ? $clks : [lmap x $obj { string map {CLOCK: ""} $x }]}] { lappend got $c; if {![so::same $val $want]} { lappend bad "$c $val" } }
        }
        foreach c $clks { if {$c ni $got} { lappend bad "$c none" } }
        {*}$v $flow clock.uncertainty.$e [expr {![llength $bad] && [llength $clks]}] [expr {[llength $bad] || ![llength $clks] ? "spec $want; SDC [expr {[llength $clks] ? [join $bad {, }] : "no clock"}]" : "$want on [join $clks {, }]"}]
    }
    # limits
    set want [so::get clock.max_transition]; set bad {}; set got {}
    foreach m [dict get $s mtclk] {
        lassign $m val obj
        foreach c [expr {"ALL_CLOCKS" in $obj ? $clks : [lmap x $obj { string map {CLOCK: ""} $x }]}] { lappend got $c; if {![so::same $val $want]} { lappend bad "$c $val" } }
    }
    foreach c $clks { if {$c ni $got} { lappend bad "$c none" } }
    {*}$v $flow clock.max_transition [expr {![llength $bad] && [llength $clks]}] [expr {[llength $bad] || ![llength $clks] ? "spec $want; SDC [join $bad {, }]" : "$want on the clock paths of [join $clks {, }]"}]
    foreach {row key} {design.max_transition mtdes} {
        set want [so::get $row]; set got [dict get $s $key]
        set ok [expr {[llength $got] == 1 && [so::same [lindex $got 0] $want]}]
        {*}$v $flow $row $ok [expr {$ok ? "$want on the design" : "spec $want; SDC [expr {[llength $got] ? [join $got {, }] : "none"}]"}]
    }
    set want [so::get design.max_fanout]; set got [lmap m [dict get $s mfo] { expr {[lindex $m 1] eq "DESIGN" ? [lindex $m 0] : [continue]} }]
    set ok [expr {[llength $got] == 1 && [so::same [lindex $got 0] $want]}]
    {*}$v $flow design.max_fanout $ok [expr {$ok ? "$want on the design" : "spec $want; SDC [expr {[llength $got] ? [join $got {, }] : "none"}]"}]
    # I/O delays: a fraction of the period of the clock they refer to, on every (non-clock) input and every output
    set want [so::get io.delay_fraction]
    foreach {key ports all what} [list idel $dins ALL_INPUTS_NO_CLOCKS input odel $outs ALL_OUTPUTS output] {
        set bad {}; set objs {}
        foreach d [dict get $s $key] {
            lassign $d val clk obj
            set c [string map {CLOCK: ""} [lindex $clk 0]]
            if {![dict exists $s clocks $c]} { lappend bad "$what delay on clock '$c' the SDC does not create"; continue }
            set T [lindex [dict get $s clocks $c] 0]
            if {![so::same [expr {$val/double($T)}] $want]} { lappend bad "[lrange $obj 0 2] $val of $T" }
            lappend objs {*}$obj
            if {$key eq "idel" && "ALL_INPUTS" in $obj} { lappend objs ALL_INPUTS_NO_CLOCKS }
        }
        set miss [so::covers $objs $ports $all]
        if {[llength $miss]} { lappend bad "no $what delay on [llength $miss] ports ([lrange $miss 0 3])" }
        {*}$v $flow io.delay_fraction.$what [expr {![llength $bad]}] [expr {[llength $bad] ? "spec $want of the period; SDC [join $bad {, }]" : "$want of the period on every $what port ([expr {$ports eq "-" ? "all" : [llength $ports]}])"}]
    }
    foreach {row key ports all what} [list io.input_transition itr $dins ALL_INPUTS_NO_CLOCKS "non-clock input" io.output_load load $outs ALL_OUTPUTS output] {
        set want [so::get $row]; set bad {}; set objs {}
        foreach d [dict get $s $key] {
            lassign $d val obj
            if {$key eq "itr" && "ALL_INPUTS" in $obj} { lappend obj ALL_INPUTS_NO_CLOCKS }
            if {![so::same $val $want]} { lappend bad "[lrange $obj 0 2] $val" }
            lappend objs {*}$obj
        }
        set miss [so::covers $objs $ports $all]
        if {[llength $miss]} { lappend bad "none on [llength $miss] ports ([lrange $miss 0 3])" }
        {*}$v $flow $row [expr {![llength $bad]}] [expr {[llength $bad] ? "spec $want; SDC [join $bad {, }]" : "$want on every $what port ([expr {$ports eq "-" ? "all" : [llength $ports]}])"}]
    }
    if {$static} { return [list $nchk $ndif $nun $lines] }
    # corners: each corner the flow timed with the spec's Liberty and its RC rule set
    foreach cr [dict get $rec corners] {
        lassign $cr c lib rules
        if {![dict exists $so::spec corner.$c.liberty]} { {*}$v $flow corner.$c 0 "a corner the spec does not have"; continue }
        set wl [so::get corner.$c.liberty]
        set ok [expr {[file rootname [file tail $lib]] eq $wl}]
        {*}$v $flow corner.$c.liberty $ok [expr {$ok ? "$wl" : "spec $wl; flow [file tail $lib]"}]
        set wr [so::rules $c]
        set ok [expr {[file normalize $rules] eq [file normalize $wr] && [file readable $rules]}]
        {*}$v $flow corner.$c.rc $ok [expr {$ok ? "[so::get corner.$c.rc] ([file tail $rules])" : "spec [so::get corner.$c.rc] ([file tail $wr]); flow [file tail $rules]"}]
    }
    # which corners are signed off: each corner of check.setup / check.hold the flow signs off;
    # a corner without a Liberty in lib/ cannot be: UNMET, named
    set timed [lmap cr [dict get $rec corners] { lindex $cr 0 }]
    foreach e {setup hold} {
        set want [so::get check.$e]; set miss {}; set un {}
        foreach c $want {
            if {$c in [dict get $rec $e] && $c in $timed} continue
            if {[so::liberty $c $so::root/lib] eq ""} { lappend un $c } else { lappend miss $c }
        }
        {*}$v $flow check.$e [expr {![llength $miss]}] [expr {[llength $miss] ? "spec $want; not signed off at [join $miss {, }]" : "signed off at [join [lmap c $want { expr {$c in $un ? [continue] : $c} }] {, }]"}]
        foreach c $un { incr nun; lappend lines "UNMET signoff $flow check.$e $c: corner $c has no Liberty ([so::get corner.$c.liberty].lib not in lib/): $e cannot be signed off there" }
    }
    return [list $nchk $ndif $nun $lines]
}
if {[info exists ::signoff_lib_only] || [info exists ::gates_only]} return
# one corner's Liberty and RC rule set against the spec (ORFS's own final extraction: LIB_FILES, RCX_RULES)
proc so::pair {flow c lib rules} {
    set ok [expr {[file rootname [file tail $lib]] eq [so::get corner.$c.liberty] && [file normalize $rules] eq [file normalize [so::rules $c]]}]
    return "[expr {$ok ? "PASS" : "FAIL"}] signoff $flow corner.$c.rc: Liberty [file tail $lib] with [file tail $rules] (spec [so::get corner.$c.liberty] with [file tail [so::rules $c]])"
}
if {[info exists argv0] && [file tail $argv0] eq "signoff.tcl" && [lindex $argv 0] eq "pair"} {
    lassign $argv - flow c lib rules
    if {$rules eq ""} { puts stderr "usage: tclsh flow/signoff.tcl pair FLOW CORNER LIBERTY RULES"; exit 2 }
    if {[catch {so::load} e] || [catch {so::pair $flow $c $lib $rules} l]} { puts stderr "signoff $flow: [expr {[info exists l] ? $l : $e}]"; exit 2 }
    puts $l; exit [string match FAIL* $l]
}
if {[info exists argv0] && [file tail $argv0] eq "signoff.tcl"} {
    lassign $argv cmd flow sdcf recf specf
    if {$cmd ne "check" || $recf eq ""} { puts stderr "usage: tclsh flow/signoff.tcl check FLOW SDC RECORD \[SPEC\]"; exit 2 }
    if {[catch {so::load $specf} e]} { puts stderr "signoff: $e"; exit 2 }
    if {[catch {so::check $flow $sdcf $recf} r]} { puts stderr "signoff $flow: $r"; exit 2 }
    lassign $r n d u lines
    puts [join $lines \n]
    puts "signoff $flow: $n rows checked, $d differ, $u unmet"
    exit [expr {$d ? 1 : 0}]
}
