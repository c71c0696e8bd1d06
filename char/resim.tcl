# Check: the Liberty of one corner, read by OpenSTA, against a fresh ngspice run of
# every cell's extracted netlist (unreduced, single copy, 1 ps step).
#   tclsh char/resim.tcl CORNER LIB.lib OUTDIR [-j N] [CELL...]
# Per cell with a timing arc (its first arc, at a point off the table grid in both
# axes: input slew 35 % of the way from the 3rd to the 4th index, load 40 % of the way
# from the 4th to the 5th index, so OpenSTA interpolates):
#   delay       cell_rise, cell_fall (report_dcalc)                     within 5 %
#   transition  rise_transition, fall_transition (report_dcalc)         within 10 %
#   input cap   capacitance of the arc's input pin (get_property)       within 10 %
#   energy      internal energy per output edge, mean of rise and fall
#               (report_power, one input edge per 100 ns)               within 10 %
# Per cell (every cell): leakage of one input state (the one with the largest simulated
# leakage; report_power with the inputs held at that state) within 10 %, or within
# 0.01 pW where both are below the DC solver's noise (fill, tap, tie cells).
# The simulated input capacitance is the input charge over one edge / VDD (as the
# tables), the simulated internal energy the VDD energy of both edges less C*VDD^2 of
# the load, halved (as OpenSTA averages rise and fall).
# Prints "PASS resim CELL CORNER ..." or "FAIL resim CELL CORNER ..." per cell;
# exit 1 if any fails, 2 on bad input. -j N runs N ngspice processes side by side.
source [file dirname [info script]]/sta.tcl
source [file dirname [info script]]/bench.tcl
namespace eval resim {
    variable tol {delay 0.05 transition 0.10 cin 0.10 energy 0.10 leak 0.10}
    variable leakfloor 0.01
    variable period 100
    # compared quantities of the arc: name, class (its tolerance in tol), unit
    variable kinds {cell_rise delay ns cell_fall delay ns rise_transition transition ns fall_transition transition ns cin cin pF energy energy pJ}
}
# ---- the comparisons (tests/gates.tcl calls them with numbers) ----
# Liberty value lval against the simulated sval: {relative error, message}; message empty
# when within tol
proc resim::cmp {what lval sval tol unit} {
    set err [expr {$sval == 0 ? ($lval == 0 ? 0 : 1e9) : abs($lval-$sval)/abs($sval)}]
    set m ""
    if {$err > $tol} { set m "$what Liberty [format %.5g $lval] $unit vs simulated [format %.5g $sval] $unit ([format %+.1f [expr {$err*100*($lval >= $sval ? 1 : -1)}]] %, limit [expr {$tol*100}] %)" }
    return [list $err $m]
}
# one quantity k of the kinds above
proc resim::cmpkind {k lval sval} {
    variable kinds; variable tol
    set i [lsearch -exact $kinds $k]
    if {$i < 0 || $i % 3} { error "resim: no quantity $k" }
    lassign [lrange $kinds $i+1 $i+2] cls unit
    return [cmp $k $lval $sval [dict get $tol $cls] $unit]
}
# leakage: {err msg}, err "" when both are below leakfloor pW (not compared)
proc resim::leakcmp {ldesc lval sval} {
    variable leakfloor; variable tol
    if {abs($sval) < $leakfloor && abs($lval) < $leakfloor} { return {"" ""} }
    return [cmp $ldesc $lval $sval [dict get $tol leak] pW]
}
if {[info exists ::gates_only]} return
set args $argv
set jobs 1
if {[set i [lsearch -exact $args -j]] >= 0} {
    set jobs [lindex $args [expr {$i+1}]]
    set args [lreplace $args $i [expr {$i+1}]]
    if {![string is integer -strict $jobs] || $jobs < 1} { char::die "-j needs a positive integer" }
}
lassign $args corner lib dir
if {$lib eq "" || $dir eq ""} { char::die "usage: resim.tcl CORNER LIB.lib OUTDIR \[-j N\] \[CELL...\]" }
if {[catch {spice::corner $corner} e]} { char::die $e }
if {![file readable $lib]} { char::die "cannot read $lib" }
set cells [lrange $args 3 end]
set simonly [expr {[lindex $cells 0] eq "-sim"}]
if {$simonly} { set cells [lrange $cells 1 end] }
if {![llength $cells]} { set cells [char::cells] }
foreach c $cells { if {$c ni [char::cells]} { char::die "unknown cell '$c'" } }
lassign [spice::corner $corner] - vdd -
set s $char::slews
set slew [expr {[lindex $s 2] + 0.35*([lindex $s 3]-[lindex $s 2])}]
proc resim::load {cell} {
    set l [char::loads $cell]
    return [expr {[lindex $l 3] + 0.4*([lindex $l 4]-[lindex $l 3])}]
}

# ---- simulation of one cell (run in a child process with -sim CELL) ----
# result dict: leak {vec pW ...} and, for a cell with an arc, cell_rise cell_fall
# rise_transition fall_transition (ns) cin (pF) energy (pJ)
proc resim::sim {cell corner dir slew} {
    lassign [spice::corner $corner] - vdd -
    set pex [char::pex $cell]
    if {![file exists $pex]} { error "no extracted netlist $pex" }
    file mkdir $dir
    if {[char::kind $cell] eq "seq"} {
        # sequential cell: leakage in its one determined state; the first arc (CLK->Q) at the
        # point, from the char/seqbench.tcl stimulus on the unreduced netlist at a 1 ps step
        set out [dict create leak [seqb::leak $cell $corner $pex $dir]]
        set seqb::tstep 1e-12
        lassign [seqb::arcs $cell $corner $pex $dir [list [load $cell]] [list $slew] 1] arcs pincap
        set a [dict get $arcs 0]
        foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set out $k [lindex [dict get $a $k] 0] }
        set seqb::tstep 5e-11
        lassign [dict get $pincap [dict get $a in]] cr cf
        dict set out cin [expr {($cr+$cf)/2}]
        return $out
    }
    set out [dict create leak [bench::leak $cell $corner $pex $dir]]
    if {[char::kind $cell] ne "logic"} { return $out }
    set arcs [char::arcs [char::tt $cell]]
    if {![llength $arcs]} { return $out }
    set a [lindex $arcs 0]
    set load [load $cell]
    set copies {}; set vi 0
    foreach vs [dict get $a vectors] {
        lappend copies [dict create name v$vi vec [lindex $vs 0] pin [dict get $a in] out [dict get $a out] sense [lindex $vs 1] slew $slew load $load]
        incr vi
    }
    # window: the input ramp plus 2 ns, doubled until every output settles
    lassign [bench::tran_settled $cell $corner $pex $dir point $copies [expr {($slew/0.6 + 2.0)*1e-9}] 1e-12] res W
    # the output at its rail is not the end of the supply current: internal nodes of a
    # delay chain (dly_prog) still draw charge (seen: 0.94 pJ at W=2.4 ns, 1.13 pJ from
    # 6 ns on). Double the window until the internal energy (both edges, less C*VDD^2 of
    # the load) summed over the copies changes by less than 1 %.
    set etot [list {res} "tcl::mathop::+ {*}\[lmap {k r} \$res { expr {\[dict get \$r e1\] + \[dict get \$r e2\] - $load*1e-12*$vdd*$vdd} }\]"]
    for {set i 0} {1} {incr i} {
        if {$i == 4} { error "$cell $corner: supply energy did not settle within W=[expr {$W*1e9}] ns" }
        lassign [bench::tran_settled $cell $corner $pex $dir point2 $copies [expr {2*$W}] 1e-12] res2 W2
        set e0 [apply $etot $res]; set e1 [apply $etot $res2]
        set res $res2; set W $W2
        if {abs($e1 - $e0) <= 0.01*abs($e1)} break
    }
    set v {}
    set vi 0
    foreach vs [dict get $a vectors] {
        set r [dict get $res v$vi]
        set e 0
        foreach k {1 2} {
            set odir [expr {([lindex $vs 1] eq "pos") == ($k == 1) ? "rise" : "fall"}]
            dict lappend v cell_$odir [expr {[dict get $r d$k]*1e9}]
            dict lappend v ${odir}_transition [expr {[dict get $r t$k]*1e9}]
            dict lappend v cin [expr {[dict get $r q$k]/$vdd*1e12}]
            set e [expr {$e + [dict get $r e$k]}]
        }
        dict lappend v energy [expr {($e - $load*1e-12*$vdd*$vdd)/2*1e12}]
        incr vi
    }
    foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set out $k [tcl::mathfunc::max {*}[dict get $v $k]] }
    foreach k {cin energy} { dict set out $k [bench::mean [dict get $v $k]] }
    return $out
}
if {$simonly} {
    set c [lindex $cells 0]
    if {[catch {resim::sim $c $corner $dir/$c $slew} r]} { puts stderr "resim: $c: $r"; exit 1 }
    char::writefile $dir/$c/sim.dict "$r\n"
    exit 0
}

# ---- simulations, up to -j at a time (one child tclsh each) ----
file mkdir $dir
set me [file normalize [info script]]
set sims {}
proc resim::done {c fd} {
    global sims
    if {![eof $fd]} { read $fd; return }
    fconfigure $fd -blocking 1
    if {[catch {close $fd} e]} { dict set sims $c error [lindex [split [string trim $e] \n] end] } \
    else { dict set sims $c ok }
}
set queue $cells
set running 0
while {[llength $queue] || [dict size $sims] < [llength $cells]} {
    while {[llength $queue] && $running < $jobs} {
        set c [lindex $queue 0]; set queue [lrange $queue 1 end]
        set fd [open "|[list [info nameofexecutable] $me $corner $lib $dir -sim $c] 2>@1"]
        fconfigure $fd -blocking 0
        fileevent $fd readable [list resim::done $c $fd]
        incr running
    }
    set n [dict size $sims]
    while {[dict size $sims] == $n} { vwait sims }
    incr running -1
}

# ---- the Liberty through OpenSTA ----
set pts {}; set arccells {}
foreach c $cells {
    if {[char::kind $c] eq "seq"} {
        set a [lindex [dict get [seqb::arcdefs $c] arcs] 0]
        lappend pts [dict create cell $c ins [seq::ins $c] outs [seq::outs $c] in [lindex $a 0] out [lindex $a 1] slew $slew load [resim::load $c]]
        lappend arccells $c
        continue
    }
    if {[char::kind $c] ne "logic" || ![llength [char::arcs [char::tt $c]]]} continue
    set p [sta::arcpoint $c 0 $slew [resim::load $c]]
    lappend pts $p; lappend arccells $c
}
set libname [sta::libname $lib]
if {[llength $pts] && [catch {sta::points $dir/sta [file normalize $lib] $libname $pts} tab]} { char::die $tab }
# leakage: one instance per cell, inputs held at the state to check
proc resim::state {simleak} {
    set best ""; set bv ""
    dict for {vec p} $simleak { if {$bv eq "" || $p > $bv} { set best $vec; set bv $p } }
    return $best
}
set ports {}; set body ""; set acts ""; set k 0
foreach c $cells {
    if {[dict get $sims $c] ne "ok"} continue
    set r [char::readfile $dir/$c/sim.dict]
    set vec [resim::state [dict get $r leak]]
    set conns {}
    if {[char::kind $c] eq "seq"} {
        # the state is the leakage's when condition (char/seqbench.tcl: every input named)
        foreach lit [split $vec &] {
            set b [expr {[string index $lit 0] ne "!"}]; set q [string trimleft $lit !]
            lappend ports "l${k}_$q"; lappend conns ".$q\(l${k}_$q\)"
            append acts "set_power_activity -input_ports \[get_ports l${k}_$q\] -activity 0 -duty $b\n"
        }
        foreach q [seq::outs $c] { lappend ports "m${k}_$q"; lappend conns ".$q\(m${k}_$q\)" }
    } elseif {[char::kind $c] eq "logic"} {
        set tt [char::tt $c]
        foreach q [dict get $tt ins] b $vec {
            lappend ports "l${k}_$q"; lappend conns ".$q\(l${k}_$q\)"
            append acts "set_power_activity -input_ports \[get_ports l${k}_$q\] -activity 0 -duty $b\n"
        }
        foreach q [dict get $tt outs] { lappend ports "m${k}_$q"; lappend conns ".$q\(m${k}_$q\)" }
    }
    append body "  $c w$k ([join $conns {, }]);\n"
    incr k
}
set decl ""
foreach q $ports { append decl "  [expr {[string match l* $q] ? "input" : "output"}] $q;\n" }
char::writefile $dir/sta_leak/top.v "module top ([join $ports {, }]);\n$decl${body}endmodule\n"
set scr "read_liberty [file normalize $lib]\nread_verilog [file normalize $dir/sta_leak/top.v]\nlink_design top\ncreate_clock -name vclk -period $resim::period\n$acts"
for {set i 0} {$i < $k} {incr i} { append scr "puts \"@@ $i\"\nreport_power -instances \[get_cells w$i\] -digits 8\n" }
if {[catch {sta::run $dir/sta_leak $scr} lout]} { char::die $lout }
set stleak {}
foreach part [lrange [split [string map [list "@@ " \x01] $lout] \x01] 1 end] {
    set i [lindex $part 0]
    if {![regexp -line {^\s*[-0-9.eE+]+\s+[-0-9.eE+]+\s+([-0-9.eE+]+)\s+[-0-9.eE+]+\s+w[0-9]+\s*$} $part -> pl]} { char::die "sta: no leakage for instance w$i (see $dir/sta_leak/run.log)" }
    lappend stleak [expr {$pl*1e12}]
}
if {[llength $stleak] != $k} { char::die "sta: [llength $stleak] leakage reports for $k instances (see $dir/sta_leak/run.log)" }

# ---- compare (resim::cmp, resim::cmpkind, resim::leakcmp above) ----
set bad 0
set li 0
foreach c $cells {
    if {[dict get $sims $c] ne "ok"} { puts "FAIL resim $c $corner: simulation failed: [dict get $sims $c]"; set bad 1; continue }
    set r [char::readfile $dir/$c/sim.dict]
    set msg {}; set worst {}
    set vec [resim::state [dict get $r leak]]
    set sl [dict get $r leak $vec]; set ll [lindex $stleak $li]; incr li
    set ldesc "leakage [expr {$vec eq "" ? "of the cell" : "in state [join $vec {}]"}]"
    lassign [resim::leakcmp $ldesc $ll $sl] err m
    if {$err eq ""} { dict set worst "leak below $resim::leakfloor pW" "" } else {
        dict set worst leak $err; if {$m ne ""} { lappend msg $m }
    }
    set ai [lsearch -exact $arccells $c]
    set where ""
    if {$ai >= 0} {
        set t [lindex $tab $ai]
        if {[char::kind $c] eq "seq"} {
            set a [lindex [dict get [seqb::arcdefs $c] arcs] 0]
            set a [dict create in [lindex $a 0] out [lindex $a 1]]
        } else { set a [lindex [char::arcs [char::tt $c]] 0] }
        set where " [dict get $a in]->[dict get $a out] at [format %.4f $slew] ns, [format %.4g [resim::load $c]] pF"
        # OpenSTA: internal power (W) at one arc-input edge per period -> mean energy per edge (pJ)
        dict set t energy [expr {[dict get $t internal]*$resim::period*1e-9*1e12}]
        foreach {k cls unit} $resim::kinds {
            # sequential cells: no energy compared (OpenSTA's report_power toggles the clock with
            # the data static, a state the bench's clock-to-output energy does not describe)
            if {$k eq "energy" && [char::kind $c] eq "seq"} continue
            if {![dict exists $t $k]} { lappend msg "$k missing from OpenSTA's report"; dict set worst $cls 1e9; continue }
            lassign [resim::cmpkind $k [dict get $t $k] [dict get $r $k]] err m
            if {![dict exists $worst $cls] || $err > [dict get $worst $cls]} { dict set worst $cls $err }
            if {$m ne ""} { lappend msg $m }
        }
    }
    set summ [join [lmap {k e} $worst { expr {$e eq "" ? $k : [format "%s %.1f %%" $k [expr {$e*100}]]} }] ", "]
    if {[llength $msg]} { puts "FAIL resim $c $corner$where: [join $msg {; }]"; set bad 1 } \
    else { puts "PASS resim $c $corner$where: worst $summ (limits: delay 5 %, others 10 %)" }
}
exit $bad
