# Check of the Liberty constraints of the sequential cells (issue 14) against a fresh ngspice
# run of the extracted netlist (unreduced, the char/seqbench.tcl criteria and stimuli).
#   tclsh char/seqresim.tcl CORNER LIB.lib OUTDIR [CELL...]
# For every constraint of the cell at the first point of the constraint grid (both slews
# seqb::cslews[0]), the value OpenSTA reads from the Liberty (report_checks on one instance:
# "library setup time" etc.; min_pulse_width of the clock pin from report_check_types; a pulse
# width on another pin is not rechecked: OpenSTA checks clock pins only) is re-simulated at
# value + m (must pass) and value - m (must fail), m = max(25 ps, 10 % of |value|): the Liberty
# is within m of the criterion's threshold (the bisection resolves it to under 20 ps).
# Prints "PASS seqresim CELL CORNER ..." or "FAIL seqresim CELL CORNER ..."; exit 1 on a failure.
source [file dirname [info script]]/sta.tcl
source [file dirname [info script]]/bench.tcl
# ---- the margin and the verdict (tests/gates.tcl calls them with numbers) ----
namespace eval seqresim {
    variable mabs 0.025   ;# ns
    variable mrel 0.10
}
proc seqresim::margin {v} { expr {max($seqresim::mabs, $seqresim::mrel*abs($v))} }
# one constraint of Liberty value v (ns): pp = the re-simulation at v + margin passed the
# criterion, pf = the one at v - margin passed; returns "" (within the margin) or the reason
proc seqresim::judge {what v pp pf} {
    set m [margin $v]
    set msg {}
    if {!$pp} { lappend msg "$what: Liberty [format %.4f $v] ns, fails at +[format %.3f $m] ns (too small)" }
    if {$pf} { lappend msg "$what: Liberty [format %.4f $v] ns, still passes at -[format %.3f $m] ns (too large)" }
    return [join $msg {; }]
}
if {[info exists ::gates_only]} return
# every recheck point of a cell in one deck, as when this check was set up: split into decks of
# bench::maxdev devices, the slow setup of dlclkp_hv_1 GATE once moved by more than 30 ps (time-grid
# noise of seqbench's former reltol 1e-3; it is 1e-4 now, see char/seqbench.tcl)
set bench::maxdev 1000000
lassign $argv corner lib dir
if {$dir eq ""} { char::die "usage: seqresim.tcl CORNER LIB.lib OUTDIR \[CELL...\]" }
if {[catch {spice::corner $corner} e]} { char::die $e }
if {![file readable $lib]} { char::die "cannot read $lib" }
set cells [lrange $argv 3 end]
if {![llength $cells]} { set cells [lmap c [char::cells] { expr {[char::kind $c] eq "seq" ? $c : [continue]} }] }
foreach c $cells { if {$c ni [char::cells] || [char::kind $c] ne "seq"} { char::die "'$c' is not a sequential cell" } }
lassign [spice::corner $corner] - vdd -
set s0 [lindex $seqb::cslews 0]
set libname [sta::libname $lib]

# OpenSTA: one instance per cell, each input its own port; clock on the related pin
proc libvalues {cell cases} {
    global lib libname dir s0
    set ins [seq::ins $cell]; set outs [seq::outs $cell]
    set ports [concat [lmap p $ins { string cat i_$p }] [lmap p $outs { string cat o_$p }]]
    set conns [concat [lmap p $ins { string cat ".$p\(i_$p\)" }] [lmap p $outs { string cat ".$p\(o_$p\)" }]]
    set v "module top ([join $ports {, }]);\n"
    foreach p $ins { append v "  input i_$p;\n" }; foreach p $outs { append v "  output o_$p;\n" }
    append v "  $cell u ([join $conns {, }]);\nendmodule\n"
    char::writefile $dir/$cell/sta/top.v $v
    set scr "read_liberty [file normalize $lib]\nread_verilog [file normalize $dir/$cell/sta/top.v]\nlink_design top\n"
    set rel [lsort -unique [lmap c $cases { dict get $c related }]]
    set clk [lindex $rel 0]
    # an ideal clock has zero slew unless given one: the related pin's slew of the table point
    append scr "create_clock -name ck -period 40 \[get_ports i_$clk\]\nset_clock_transition $s0 \[get_clocks ck\]\n"
    foreach p $ins {
        append scr "set_input_transition $s0 \[get_ports i_$p\]\n"
        if {$p ne $clk} { append scr "set_input_delay 0 -clock ck \[get_ports i_$p\]\n" }
    }
    set k 0
    foreach c $cases {
        set ty [dict get $c type]; set p [dict get $c pin]; set e [dict get $c edge]
        if {[string match mpw_* $ty]} {
            # OpenSTA reports a pulse-width check on clock pins only, the worst phase: a clock
            # whose checked phase is 1 ns long makes it the reported one
            if {$p ne $clk} { append scr "puts \"@@ $k none\"\n"; incr k; continue }
            set wf [expr {$ty eq "mpw_high" ? "{0 1}" : "{0 39}"}]
            append scr "create_clock -name ck -period 40 -waveform $wf \[get_ports i_$clk\]\nputs \"@@ $k\"\nreport_check_types -min_pulse_width -verbose -digits 6\n"
            append scr "create_clock -name ck -period 40 \[get_ports i_$clk\]\nset_clock_transition $s0 \[get_clocks ck\]\n"
        } else {
            set pd [expr {[string match setup* $ty] || [string match recovery* $ty] ? "max" : "min"}]
            append scr "puts \"@@ $k\"\nreport_checks -path_delay $pd -${e}_to u/$p -format full -digits 6\n"
        }
        incr k
    }
    set out [sta::run $dir/$cell/sta $scr]
    if {[regexp -line {^(Warning|Error).*$} $out m]} { error "sta: $m (see $dir/$cell/sta/run.log)" }
    set vals {}
    set parts [split [string map {"@@ " \x01} $out] \x01]
    foreach part [lrange $parts 1 end] {
        set k [lindex $part 0]; set c [lindex $cases $k]
        if {[string match mpw_* [dict get $c type]]} {
            if {[lindex $part 1] eq "none"} { lappend vals ""; continue }
            set ph [string range [dict get $c type] 4 end]
            if {![regexp -line "^\\s*(\[0-9.\]+)\\s+required pulse width \\($ph\\)" $part -> x]} { error "sta: no $ph pulse width of $cell/[dict get $c pin] (see $dir/$cell/sta/run.log)" }
            lappend vals $x; continue
        }
        # (a latch's setup is printed in the time-borrowing section: "library setup time  VALUE")
        if {![regexp -line {^\s*(-?[0-9.]+)\s+[-0-9.]+\s+library (setup|hold|recovery|removal) time} $part -> x]
            && ![regexp -line {^library (?:setup|hold) time\s+(-?[0-9.]+)\s*$} $part -> x]} {
            error "sta: no library [dict get $c type] time for $cell/[dict get $c pin] [dict get $c edge] (see $dir/$cell/sta/run.log)"
        }
        # OpenSTA prints a setup/recovery time subtracted from the required time (negative for a
        # positive setup), a hold/removal time added to it
        lappend vals [expr {[string match setup* [dict get $c type]] || [string match recovery* [dict get $c type]] ? -$x : $x}]
    }
    return $vals
}

set bad 0
foreach cell $cells {
    file mkdir $dir/$cell
    set cases [lmap c [seqb::cases $cell] { expr {[dict get $c cs] == $s0 && [dict get $c rs] == $s0 ? $c : [continue]} }]
    if {[catch {libvalues $cell $cases} vals]} { puts "FAIL seqresim $cell $corner: $vals"; set bad 1; continue }
    # re-simulate at value +- m: one deck, reference delays first (as the bench)
    set pex [char::pex $cell]
    # a pulse width on a pin that is not the clock: OpenSTA does not report it, not rechecked
    set skip {}
    set keep {}; set kv {}
    foreach c $cases v $vals { if {$v eq ""} { lappend skip "[dict get $c type] [dict get $c pin]" } else { lappend keep $c; lappend kv $v } }
    set cases $keep; set vals $kv
    set copies {}; set i 0
    foreach c $cases v $vals {
        set m [seqresim::margin $v]
        foreach {tag x} [list p [expr {$v + $m}] f [expr {$v - $m}] r [expr {$seqb::hi + 2.0}]] {
            lappend copies [dict create name c${i}$tag pins [seqb::casepins $c $x] loads {} meas [seqb::lvl [seqb::casemeas $c $x] $vdd]]
        }
        incr i
    }
    if {[catch {seqb::run $cell $corner $pex $dir/$cell recheck $copies 12.37 $seqb::btstep} res]} { puts "FAIL seqresim $cell $corner: $res"; set bad 1; continue }
    set msg {}; set ok {}
    set i 0
    foreach c $cases v $vals {
        set ref [expr {[lindex [dict get $c crit] 0] eq "cap" ? [seqb::get $res d_c${i}r] : ""}]
        set what "[dict get $c type] [dict get $c pin] [dict get $c edge]"
        set pp [seqb::casepass $c $res c${i}p $ref $vdd]; set pf [seqb::casepass $c $res c${i}f $ref $vdd]
        set e [seqresim::judge $what $v $pp $pf]
        if {$e ne ""} { lappend msg $e } else { lappend ok "$what [format %.3f $v]" }
        incr i
    }
    if {[llength $msg]} { puts "FAIL seqresim $cell $corner: [join $msg {; }]"; set bad 1 } \
    else { puts "PASS seqresim $cell $corner: [llength $ok] constraints at slews $s0/$s0 ns within max(25 ps, 10 %) of ngspice ([join $ok {, }])[expr {[llength $skip] ? "; not rechecked (OpenSTA has no pulse-width check off clock pins): [join $skip {, }]" : ""}]" }
}
exit $bad
