# OpenSTA as the Liberty reader of the project: table interpolation (report_dcalc),
# pin capacitance, area and power of single cell instances, for our Liberty and the kit's.
source [file dirname [info script]]/common.tcl
namespace eval sta {}

# run sta on a script file; returns its output; error if sta fails
proc sta::run {dir script} {
    file mkdir $dir
    char::writefile $dir/run.tcl $script
    if {[catch {exec sta -no_init -no_splash -exit $dir/run.tcl 2>@1} out]} {
        set m [lsearch -inline -regexp [split $out \n] {^(Error|Warning)}]
        if {$m eq ""} { set m [lindex [split [string trim $out] \n] end] }
        error "sta failed: $m (see $dir/run.tcl)"
    }
    char::writefile $dir/run.log $out
    return $out
}
# Points: list of dicts {cell in out slew load [period]} on library LIB (file).
# Each point is one instance u<k> whose inputs are separate ports (all with the given
# input slew, ns) and whose output port carries the load (pF). Returns a list, per point,
# of dicts {cell_rise cell_fall rise_transition fall_transition cin area leak internal switching}
# (ns, pF, um2, W at one input transition per period ns).
proc sta::points {dir lib libname points} {
    set ports {}; set body ""
    set k 0
    foreach p $points {
        set cell [dict get $p cell]
        set conns {}
        foreach q [dict get $p ins] { lappend ports "i${k}_$q"; lappend conns ".$q\(i${k}_$q\)" }
        foreach q [dict get $p outs] { lappend ports "o${k}_$q"; lappend conns ".$q\(o${k}_$q\)" }
        append body "  $cell u$k ([join $conns {, }]);\n"
        incr k
    }
    set decl ""
    foreach q $ports { append decl "  [expr {[string match i* $q] ? "input" : "output"}] $q;\n" }
    set v "module top ([join $ports {, }]);\n$decl${body}endmodule\n"
    char::writefile $dir/top.v $v
    set s "read_liberty [file normalize $lib]\nread_verilog [file normalize $dir/top.v]\nlink_design top\n"
    append s "create_clock -name vclk -period 100\n"
    set k 0
    foreach p $points {
        foreach q [dict get $p ins] { append s "set_input_transition [dict get $p slew] \[get_ports i${k}_$q\]\n" }
        foreach q [dict get $p outs] { append s "set_load [dict get $p load] \[get_ports o${k}_$q\]\n" }
        if {[dict exists $p case]} { foreach pv [dict get $p case] { lassign $pv q v; append s "set_case_analysis $v \[get_ports i${k}_$q\]\n" } }
        # one transition per clock period on the arc input, the others static
        foreach q [dict get $p ins] {
            if {$q eq [dict get $p in]} { append s "set_power_activity -input_ports \[get_ports i${k}_$q\] -activity 1 -duty 0.5\n" } \
            else { append s "set_power_activity -input_ports \[get_ports i${k}_$q\] -activity 0 -duty [expr {[dict exists $p side $q] ? [dict get $p side $q] : 0}]\n" }
        }
        incr k
    }
    set k 0
    foreach p $points {
        set cell [dict get $p cell]
        if {[dict exists $p case]} {
            # state-dependent arc: report_dcalc shows one arc set only; the path through the
            # instance uses the arc its case analysis enables (the others are disabled by constant)
            append s "puts \"@@ $k paths\"\n"
            foreach e {rise fall} { append s "report_checks -from \[get_ports i${k}_[dict get $p in]\] -to \[get_ports o${k}_[dict get $p out]\] -unconstrained -fields {slew} -digits 6 -path_delay max_$e\n" }
        } else {
        append s "puts \"@@ $k dcalc\"\nreport_dcalc -from u$k/[dict get $p in] -to u$k/[dict get $p out] -digits 6\n"
        }
        append s "puts \"@@ $k cin \[get_property \[get_lib_pins $libname/$cell/[dict get $p in]\] capacitance\]\"\n"
        append s "puts \"@@ $k area \[get_property \[get_lib_cells $libname/$cell\] area\]\"\n"
        append s "puts \"@@ $k power\"\nreport_power -instances \[get_cells u$k\] -digits 8\n"
        incr k
    }
    set out [run $dir $s]
    if {[regexp -line {^(Warning|Error).*$} $out m]} { error "sta: $m (see $dir/run.log)" }
    set res {}
    set parts [regexp -all -inline -indices -line {^@@ [0-9]+ .*$} $out]
    set i 0
    set r {}
    foreach ix $parts {
        lassign $ix a b
        set head [string range $out $a $b]
        set nxt [lindex $parts [expr {$i+1}] 0]
        set txt [string range $out [expr {$b+1}] [expr {$nxt eq "" ? "end" : $nxt-1}]]
        lassign $head - k what val
        switch $what {
            dcalc {
                # blocks start at "A ^ -> Y v"; each has one Delay = and one Slew = line
                set od ""
                foreach line [split $txt \n] {
                    if {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} [string trim $line] -> o]} { set od [expr {$o eq "^" ? "rise" : "fall"}]; continue }
                    if {$od eq ""} continue
                    if {[regexp {^Delay = ([-0-9.eE+]+)} $line -> x]} { set key cell_$od } \
                    elseif {[regexp {^Slew = ([-0-9.eE+]+)} $line -> x]} { set key ${od}_transition } \
                    else continue
                    # non-unate arcs list both input edges: keep the worst
                    if {![dict exists $r $k $key] || $x > [dict get $r $k $key]} { dict set r $k $key $x }
                }
            }
            paths {
                foreach line [split $txt \n] {
                    if {[regexp "^\\s*(\[-0-9.eE+\]+)\\s+(\[-0-9.eE+\]+)\\s+\[-0-9.eE+\]+ (\[\\^v\]) u$k/\\S+ \\(" $line -> sl dl o]} {
                        set od [expr {$o eq "^" ? "rise" : "fall"}]
                        dict set r $k cell_$od $dl; dict set r $k ${od}_transition $sl
                    }
                }
            }
            cin { dict set r $k cin $val }
            area { dict set r $k area $val }
            power {
                if {![regexp -line {^\s*([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+u[0-9]+\s*$} $txt -> pi ps pl pt]} { error "sta: no power report for point $k" }
                dict set r $k internal $pi; dict set r $k switching $ps; dict set r $k leak $pl
            }
        }
        incr i
    }
    return [lmap k [lsort -integer [dict keys $r]] { dict get $r $k }]
}
# points for one arc of one of our cells (sides from the arc's first vector)
proc sta::arcpoint {cell ai slew load} {
    set tt [char::tt $cell]
    set a [lindex [char::arcs $tt] $ai]
    set p [dict create cell $cell ins [dict get $tt ins] outs [dict get $tt outs] in [dict get $a in] out [dict get $a out] slew $slew load $load]
    foreach q [dict get $tt ins] b [lindex [dict get $a vectors] 0 0] { if {$q ne [dict get $a in]} { dict set p side $q $b } }
    # a state-dependent arc: its state is set by case analysis (OpenSTA then uses that arc)
    if {[dict exists $a when]} { dict set p case [dict get $a when] }
    return $p
}
# library name in a Liberty file
proc sta::libname {lib} {
    set fd [open $lib]; set t [read $fd 4000]; close $fd
    if {![regexp {library\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $t -> n]} { error "no library name in $lib" }
    return $n
}
