# Code map of a programmable delay cell (a cell with cells/<cell>/<cell>.when): the
# A->Y delay of every select code, measured by ngspice on the C-extracted netlist and
# compared with the delay the cell's Verilog model gives for that code (an Icarus run
# of the model, not a number copied from the Liberty).
#   tclsh char/codemap.tcl measure CELL CORNER PEX OUTDIR       -> OUTDIR/CELL_CORNER.dat
#   tclsh char/codemap.tcl check   CELL CORNER DAT MODELS.v OUTDIR
#        PASS/FAIL lines: Verilog vs ngspice within 5 % per code and edge; delays
#        strictly increasing with the code; neighbouring codes >= 12 % of the longer apart
#   tclsh char/codemap.tcl glitch  CELL CORNER PEX OUTDIR
#        every code change (all 2^n x (2^n - 1) ordered pairs, select bits switching
#        together) with A held low and held high: Y must stay within 10 % VDD of its rail.
#        Also records (not a check) a code change while an A edge is in the delay line.
# Point: input ramp char::ds_slew (20-80 %), load char::cm_load, 1 ps step, the
# unreduced extracted netlist (the Liberty tables use the reduced one at 50 ps).
source [file dirname [info script]]/common.tcl
namespace eval cm {
    variable tol 0.05
    variable step 0.12
    variable glitch 0.1   ;# of VDD
}
# ---- the comparisons (tests/gates.tcl calls them with numbers) ----
# Verilog delay v against the ngspice delay s of one code and edge: {relative error, within tol}
proc cm::codeerr {v s} { set e [expr {abs($v-$s)/$s}]; list $e [expr {$e <= $cm::tol}] }
# neighbouring codes, ngspice delays a (code c-1) and b (code c): {separation, >= step}
proc cm::codesep {a b} { set e [expr {($b-$a)/$b}]; list $e [expr {$e >= $cm::step}] }
# largest excursion off the rail (V) on a code change with A static: within glitch x VDD
proc cm::glitch_ok {worst vdd} { expr {$worst <= $cm::glitch*$vdd} }
# select pins (MSB first) and the number of codes
proc cm::sel {cell} {
    set tt [char::tt $cell]
    if {![dict exists $tt when]} { error "$cell has no state-dependent arcs (no .when file)" }
    set s [dict get $tt when]
    return [list $s [expr {1 << [llength $s]}]]
}
proc cm::bits {c n} { set b {}; for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} { lappend b [expr {($c >> $i) & 1}] }; return $b }
proc cm::deck {cell corner pex} {
    lassign [spice::corner $corner] lib vdd temp
    return "* codemap $cell $corner\n[spice::header $corner].include [file normalize $pex]\nVHI vhi 0 $vdd\n"
}
proc cm::measure {cell corner pex dir} {
    lassign [sel $cell] sp N
    lassign [spice::corner $corner] lib vdd temp
    set pins [spice::pins $pex $cell]
    set r [expr {$char::ds_slew*1e-9/0.6}]
    set t1 0.2e-9; set W 8e-9; set t2 [expr {$t1+$W}]; set tend [expr {$t2+$W}]
    set d [deck $cell $corner $pex]; set m ""
    append d "VA a 0 PWL(0 0 $t1 0 [expr {$t1+$r}] $vdd $t2 $vdd [expr {$t2+$r}] 0)\n"
    set h [expr {$vdd/2}]
    for {set c 0} {$c < $N} {incr c} {
        set map [dict create A a Y y$c VDD vhi VSS 0]
        foreach p $sp b [bits $c [llength $sp]] { dict set map $p [expr {$b ? "vhi" : "0"}] }
        append d "X$c [lmap q $pins { dict get $map $q }] $cell\nC$c y$c 0 ${char::cm_load}p\n"
        append m ".meas tran r$c trig v(a) val=$h rise=1 targ v(y$c) val=$h rise=1\n"
        append m ".meas tran f$c trig v(a) val=$h fall=1 targ v(y$c) val=$h fall=1\n"
    }
    append d "$m.tran 1p $tend\n.end\n"
    file mkdir $dir
    char::writefile $dir/${cell}_$corner.sp $d
    set res [spice::run $dir ${cell}_$corner.sp]
    set out [dict create cell $cell corner $corner slew $char::ds_slew load $char::cm_load pins $sp]
    for {set c 0} {$c < $N} {incr c} {
        foreach e {r f} {
            if {![dict exists $res $e$c]} { error "$cell $corner: no delay for code $c (see $dir/${cell}_$corner.log)" }
            dict set out codes $c $e [expr {[dict get $res $e$c]*1e9}]
        }
    }
    return $out
}
# Icarus run of the model: each code set, then a rising and a falling A edge; the
# time from the A edge to the Y edge is printed per code
proc cm::verilog {cell corner vfile dir} {
    lassign [sel $cell] sp N
    set o "`timescale 1ns/1ps\nmodule tb;\n    reg A = 1'b0;\n"
    foreach p $sp { append o "    reg $p = 1'b0;\n" }
    append o "    wire Y;\n    $cell dut (.A(A), [join [lmap p $sp { string cat ".$p\($p\)" }] {, }], .Y(Y));\n"
    append o "    realtime t0;\n    initial begin\n"
    for {set c 0} {$c < $N} {incr c} {
        foreach p $sp b [bits $c [llength $sp]] { append o "        $p = 1'b$b;\n" }
        append o "        #50 A = 1'b1; t0 = \$realtime; @(Y); \$display(\"CODE $c r %0.6f\", \$realtime - t0);\n"
        append o "        #50 A = 1'b0; t0 = \$realtime; @(Y); \$display(\"CODE $c f %0.6f\", \$realtime - t0);\n        #50;\n"
    }
    append o "        \$finish;\n    end\nendmodule\n"
    file mkdir $dir
    char::writefile $dir/tb_${cell}_$corner.v $o
    set def [expr {$corner eq "slow" ? "-DDOTAPER_SLOW" : "-DDOTAPER_TYP"}]
    if {$corner ni {typ slow}} { error "the Verilog model holds typ and slow delays only" }
    exec iverilog -g2005 -gspecify $def -o $dir/tb_${cell}_$corner.vvp $dir/tb_${cell}_$corner.v $vfile 2>@1
    set log [exec vvp -n $dir/tb_${cell}_$corner.vvp]
    set out {}
    foreach {- c e v} [regexp -all -inline -line {^CODE ([0-9]+) ([rf]) ([-0-9.]+)$} $log] { dict set out $c $e $v }
    if {[dict size $out] != $N} { error "$cell $corner: the Verilog run gave [dict size $out] of $N codes" }
    return $out
}
proc cm::check {cell corner datf vfile dir} {
    lassign [sel $cell] sp N
    set d [string trim [char::readfile $datf]]
    set sim [dict get $d codes]
    set bad 0
    if {[catch {verilog $cell $corner $vfile $dir} ver]} { puts "FAIL codemap $cell $corner: Verilog run: $ver"; return 1 }
    set msg {}; set worst 0
    for {set c 0} {$c < $N} {incr c} {
        foreach e {r f} {
            set s [dict get $sim $c $e]; set v [dict get $ver $c $e]
            lassign [cm::codeerr $v $s] err within
            if {$err > $worst} { set worst $err }
            if {!$within} { lappend msg "code [join [bits $c [llength $sp]] {}] [expr {$e eq "r" ? "rise" : "fall"}]: Verilog [format %.4f $v] ns vs ngspice [format %.4f $s] ns ([format %+.1f [expr {($v-$s)/$s*100}]] %)" }
        }
    }
    if {[llength $msg]} { puts "FAIL codemap $cell $corner: [join $msg {; }] (limit [expr {$cm::tol*100}] %)"; set bad 1 } \
    else { puts "PASS codemap $cell $corner: Verilog model within [format %.1f [expr {$worst*100}]] % of ngspice for $N codes, both edges (limit [expr {$cm::tol*100}] %)" }
    # monotonic with the code and separated by >= 12 % of the longer (ngspice, both edges)
    set msg {}; set least 1.0
    foreach e {r f} {
        for {set c 1} {$c < $N} {incr c} {
            set a [dict get $sim [expr {$c-1}] $e]; set b [dict get $sim $c $e]
            lassign [cm::codesep $a $b] sep apart
            if {$sep < $least} { set least $sep }
            if {!$apart} { lappend msg "codes [expr {$c-1}]->$c [expr {$e eq "r" ? "rise" : "fall"}]: [format %.4f $a] -> [format %.4f $b] ns ([format %.1f [expr {$sep*100}]] % of the longer)" }
        }
    }
    if {[llength $msg]} { puts "FAIL codestep $cell $corner: [join $msg {; }] (need >= [expr {$cm::step*100}] %)"; set bad 1 } \
    else { puts "PASS codestep $cell $corner: delay strictly increasing with the code, neighbours >= [format %.1f [expr {$least*100}]] % apart (need [expr {$cm::step*100}] %)" }
    return $bad
}
# code changes with A static: Y must hold its rail; plus one in-flight case (recorded)
proc cm::glitch {cell corner pex dir} {
    lassign [sel $cell] sp N
    lassign [spice::corner $corner] lib vdd temp
    set pins [spice::pins $pex $cell]
    set r [expr {$char::ds_slew*1e-9/0.6}]
    set per 3e-9
    set pairs {}
    for {set a 0} {$a < $N} {incr a} { for {set b 0} {$b < $N} {incr b} { if {$a != $b} { lappend pairs [list $a $b] } } }
    set d [deck $cell $corner $pex]; set m ""
    # each select pin: a PWL through all pairs (from-code, then to-code after per/2)
    set nb [llength $sp]
    foreach p $sp {
        set i [lsearch -exact $sp $p]
        set t 0; set prev [lindex [bits [lindex $pairs 0 0] $nb] $i]; set pwl "0 [expr {$prev*$vdd}]"
        foreach pr $pairs {
            foreach c $pr half {0 1} {
                set v [lindex [bits $c $nb] $i]
                set ts [expr {$t + $half*$per/2}]
                if {$v != $prev} { append pwl " [expr {$ts}] [expr {$prev*$vdd}] [expr {$ts+$r}] [expr {$v*$vdd}]" }
                set prev $v
            }
            set t [expr {$t + $per}]
        }
        append d "V$p s_$p 0 PWL($pwl)\n"
    }
    set tend [expr {[llength $pairs]*$per}]
    foreach lvl {0 1} {
        set map [dict create A [expr {$lvl ? "vhi" : "0"}] Y y$lvl VDD vhi VSS 0]
        foreach p $sp { dict set map $p s_$p }
        append d "XG$lvl [lmap q $pins { dict get $map $q }] $cell\nCG$lvl y$lvl 0 ${char::cm_load}p\n"
        # skip the first half period (settling from the initial code)
        append m ".meas tran ext$lvl [expr {$lvl ? "min" : "max"}] v(y$lvl) from=[expr {$per/2 - 0.2e-9}] to=$tend\n"
    }
    # in flight: code 11..1 (longest) -> 00..0 switched half-way between the A edge
    # reaching the shortest and the longest tap (recorded only)
    set dm [string trim [char::readfile $dir/${cell}_$corner.dat]]
    set d0 [dict get $dm codes 0 r]; set dN [dict get $dm codes [expr {$N-1}] r]
    set t1 0.2e-9; set ts [expr {$t1 + ($d0+$dN)/2*1e-9}]
    append d "VFA fa 0 PWL(0 0 $t1 0 [expr {$t1+$r}] $vdd)\nVFS fs 0 PWL(0 $vdd $ts $vdd [expr {$ts+$r}] 0)\n"
    set map [dict create A fa Y yf VDD vhi VSS 0]
    foreach p $sp { dict set map $p fs }
    append d "XF [lmap q $pins { dict get $map $q }] $cell\nCF yf 0 ${char::cm_load}p\n"
    append m ".meas tran fly_y when v(yf)=[expr {$vdd/2}] rise=1\n.meas tran fly_n when v(yf)=[expr {$vdd/2}] cross=2\n"
    # and the other way (shortest -> longest at the same moment): Y has already risen
    # through the short tap and the long tap still holds the old level
    append d "VFR fr 0 PWL(0 0 $ts 0 [expr {$ts+$r}] $vdd)\n"
    foreach p $sp { dict set map $p fr }
    dict set map Y yr
    append d "XR [lmap q $pins { dict get $map $q }] $cell\nCR yr 0 ${char::cm_load}p\n"
    foreach i {1 2 3} { append m ".meas tran flr$i when v(yr)=[expr {$vdd/2}] cross=$i\n" }
    append d "$m.tran 2p $tend\n.end\n"
    char::writefile $dir/glitch_${cell}_$corner.sp $d
    set res [spice::run $dir glitch_${cell}_$corner.sp]
    foreach k {ext0 ext1 fly_y} { if {![dict exists $res $k]} { puts "FAIL glitch $cell $corner: no result $k (see $dir/glitch_${cell}_$corner.log)"; return 1 } }
    set e0 [dict get $res ext0]; set e1 [expr {$vdd - [dict get $res ext1]}]
    set worst [expr {max($e0,$e1)}]
    set fly [expr {[dict get $res fly_y]*1e9 - $t1*1e9}]
    set extra [expr {[dict exists $res fly_n] ? "further Y crossings follow" : "one clean edge"}]
    set z [string repeat 0 $nb]; set o [string repeat 1 $nb]
    set info "code change at [format %.3f [expr {$ts*1e9-$t1*1e9}]] ns after an A rise: $o->$z: Y rises at [format %.3f $fly] ns, $extra; $z->$o: "
    set xs [lmap i {1 2 3} { expr {[dict exists $res flr$i] ? [format %.3f [expr {[dict get $res flr$i]*1e9 - $t1*1e9}]] : [continue]} }]
    if {[llength $xs] >= 3} { append info "Y pulses high from [lindex $xs 0] to [lindex $xs 1] ns, then rises for good at [lindex $xs 2] ns" } \
    else { append info "Y crossings at [join $xs {, }] ns" }
    char::writefile $dir/glitch_${cell}_$corner.txt "worst [format %.4f $worst] vdd $vdd pairs [llength $pairs] fly [list $info]\n"
    if {![cm::glitch_ok $worst $vdd]} { puts "FAIL glitch $cell $corner: Y moved [format %.3f $worst] V off its rail on a code change with A static (limit [format %.2f [expr {$cm::glitch*$vdd}]] V)"; return 1 }
    puts "PASS glitch $cell $corner: [llength $pairs] code changes with A low and high, Y within [format %.1f [expr {$worst*1000}]] mV of its rail; $info"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "codemap.tcl"} {
    set mode [lindex $argv 0]
    lassign [lrange $argv 1 end] cell corner
    if {$mode ni {measure check glitch} || [llength $argv] < 5} { char::die "usage: codemap.tcl measure CELL CORNER PEX OUTDIR | check CELL CORNER DAT MODELS.v OUTDIR | glitch CELL CORNER PEX OUTDIR" }
    if {[catch {spice::corner $corner} e]} { char::die $e }
    if {[catch {cm::sel $cell} e]} { char::die $e }
    switch $mode {
        measure {
            lassign [lrange $argv 3 end] pex dir
            if {![file readable $pex]} { char::die "cannot read $pex" }
            if {[catch {cm::measure $cell $corner $pex $dir} r]} { puts "FAIL codemap $cell $corner: $r"; exit 1 }
            char::writefile $dir/${cell}_$corner.dat "$r\n"
            puts "codemap $cell $corner: measured"
        }
        check {
            lassign [lrange $argv 3 end] datf vfile dir
            foreach f [list $datf $vfile] { if {![file readable $f]} { char::die "cannot read $f" } }
            exit [cm::check $cell $corner $datf $vfile $dir]
        }
        glitch {
            lassign [lrange $argv 3 end] pex dir
            if {![file readable $pex]} { char::die "cannot read $pex" }
            exit [cm::glitch $cell $corner $pex $dir]
        }
    }
}
