# A sequential cell's Verilog model against its C-extracted netlist (issue 37): the same
# sequence of input rows driven into ngspice (the corner's models) and into Icarus (the
# model of lib/dotaper_hv.v, +define+DOTAPER_SLOW at slow), every output sampled in every
# row; any row where the two differ (or where either differs from the sequence's expected
# columns, when it has them) fails, naming the cell, the corner and the row.
# A row lasts 10 ns, one input changes at its start (0.1 ns ramp), outputs are sampled 0.5 ns
# before its end, 5 fF on each output; above 80 % of VDD is 1, below 20 % is 0, else X.
# Without a vectors file the sequence is a seeded random walk (seqwalk::walk): row 0 puts the
# cell in a known state (clear asserted / latch transparent), then each row toggles one input
# chosen by a fixed-seed generator (the seed from the cell name), STEPS rows in all.
# usage: tclsh flow/seqwalk.tcl CELL PEX.spice CORNER VERILOG OUTDIR [VECTORS.tsv]
#   VECTORS.tsv: header "step <inputs...> [expect_<out>...]", one row per step (the case
#   format of tests/fixtures/c-dfsrbp-release)
source [file dirname [info script]]/../char/common.tcl
namespace eval seqwalk {
    variable per 10e-9; variable tr 0.1e-9; variable before 0.5e-9; variable load 5e-15
    variable lo 0.2; variable hi 0.8; variable steps 200
    # Verilog define per corner (the model holds typ and slow limits only)
    variable vdef {typ {} slow {-DDOTAPER_SLOW}}
}
proc seqwalk::level {v vdd} {
    variable lo; variable hi
    expr {$v > $hi*$vdd ? 1 : ($v < $lo*$vdd ? 0 : "X")}
}
# seeded random walk: list of rows (dict pin -> 0/1), row 0 the known state
proc seqwalk::walk {cell n} {
    set s [seq::spec $cell]; set ins [seq::ins $cell]
    set seed 0; foreach c [split $cell {}] { set seed [expr {($seed*31 + [scan $c %c]) % 2147483647}] }
    expr {srand($seed)}
    set row {}
    foreach p $ins { dict set row $p 0 }
    foreach {k v} {preset 1 enable 1} { if {[dict exists $s $k] && [dict get $s type] ne "icg"} { dict set row [dict get $s $k] $v } }
    if {[dict get $s type] eq "icg"} { dict set row [dict get $s enable] 0 }
    set rows [list $row]
    for {set i 1} {$i < $n} {incr i} {
        set p [lindex $ins [expr {int(rand()*[llength $ins])}]]
        dict set row $p [expr {1 - [dict get $row $p]}]
        lappend rows $row
    }
    return $rows
}
# a vectors file: {rows expected} (expected: list per row of dict out -> 0/1, or {} without)
proc seqwalk::readvec {f ins outs} {
    set lines [lmap l [split [string trim [char::readfile $f]] \n] { string trim $l }]
    set head [split [lindex $lines 0] \t]
    foreach p $ins { if {[lsearch -exact $head $p] < 0} { error "$f: no column $p" } }
    set rows {}; set exp {}
    set n 0
    foreach l [lrange $lines 1 end] {
        if {$l eq ""} continue
        set f_ [split $l \t]
        if {[llength $f_] != [llength $head]} { error "$f: row [expr {$n+1}] has [llength $f_] fields, header [llength $head]" }
        set row {}; set e {}
        foreach h $head v $f_ {
            if {$h eq "step"} continue
            if {$v ni {0 1}} { error "$f: row [expr {$n+1}] column $h: '$v' is not 0 or 1" }
            if {[string match expect_* $h]} {
                set o [string range $h 7 end]
                if {$o ni $outs} { error "$f: column $h names no output of the cell ($outs)" }
                dict set e $o $v
            } elseif {$h in $ins} { dict set row $h $v } else { error "$f: column $h is no pin of the cell" }
        }
        if {$n > 0} {
            set ch [llength [lmap p $ins { expr {[dict get $row $p] ne [dict get [lindex $rows end] $p] ? 1 : [continue]} }]]
            if {$ch > 1} { error "$f: row $n changes $ch inputs (one at most)" }
        }
        lappend rows $row; lappend exp $e; incr n
    }
    if {$n < 2} { error "$f: fewer than 2 rows" }
    return [list $rows $exp]
}
# ngspice on the extracted netlist: list per row of dict out -> 0/1/X (and the voltages)
proc seqwalk::spice {cell pex corner rows out} {
    variable per; variable tr; variable before; variable load
    lassign [spice::corner $corner] lib vdd temp
    set ins [seq::ins $cell]; set outs [seq::outs $cell]
    set d "* seqwalk $cell $corner\n[spice::header $corner]"
    append d ".include [file normalize $pex]\nVDD VDD 0 $vdd\nVSS VSS 0 0\n"
    foreach p $ins {
        set prev [dict get [lindex $rows 0] $p]
        set pwl "0 [expr {$prev*$vdd}]"
        set r 0
        foreach row $rows {
            set v [dict get $row $p]
            if {$v != $prev} { append pwl " [expr {$r*$per}] [expr {$prev*$vdd}] [expr {$r*$per+$tr}] [expr {$v*$vdd}]" }
            set prev $v; incr r
        }
        append d "V$p $p 0 PWL($pwl)\n"
    }
    append d "XDUT [spice::pins $pex $cell] $cell\n"
    foreach o $outs { append d "C$o $o 0 $load\n" }
    append d ".tran 1n [expr {[llength $rows]*$per}]\n"
    for {set r 0} {$r < [llength $rows]} {incr r} {
        foreach o $outs { append d ".meas tran w_[string tolower $o]_$r find v($o) at=[expr {($r+1)*$per-$before}]\n" }
    }
    append d ".end\n"
    char::writefile $out/walk_$corner.sp $d
    set res [spice::run $out walk_$corner.sp]
    set l {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set x {}
        foreach o $outs {
            set k w_[string tolower $o]_$r
            dict set x $o [expr {[dict exists $res $k] ? [level [dict get $res $k] $vdd] : "none"}]
        }
        lappend l $x
    }
    return $l
}
# Icarus on the Verilog model: list per row of dict out -> 0/1/x/z
proc seqwalk::verilog {cell vfile corner rows out} {
    variable vdef
    set ins [seq::ins $cell]; set outs [seq::outs $cell]
    set o "`timescale 1ns/1ps\nmodule tb;\n"
    foreach p $ins { append o "    reg i_$p;\n" }
    foreach p $outs { append o "    wire o_$p;\n" }
    append o "    $cell dut ([join [concat [lmap p $ins { expr {".$p\(i_$p\)"} }] [lmap p $outs { expr {".$p\(o_$p\)"} }]] {, }]);\n"
    append o "    initial begin\n        #1;\n"
    set r 0
    foreach row $rows {
        foreach p $ins {
            if {$r == 0 || [dict get $row $p] != [dict get [lindex $rows [expr {$r-1}]] $p]} { append o "        i_$p = 1'b[dict get $row $p];\n" }
        }
        append o "        #[expr {$r == 0 ? 8.5 : 9.5}];\n"
        append o "        \$display(\"ROW $r[join [lmap p $outs { string cat " %b" }] {}]\"[join [lmap p $outs { string cat ", o_$p" }] {}]);\n"
        append o "        #0.5;\n"
        incr r
    }
    append o "        \$display(\"END\");\n        \$finish;\n    end\nendmodule\n"
    char::writefile $out/walk_tb_$corner.v $o
    if {[catch {exec iverilog -g2005 -gspecify {*}[dict get $vdef $corner] -o $out/walk_$corner.vvp $out/walk_tb_$corner.v $vfile 2>@1} e]} {
        error "iverilog: [lindex [split $e \n] 0]"
    }
    if {[catch {exec vvp -n $out/walk_$corner.vvp 2>@1} log]} { error "vvp: [lindex [split $log \n] 0]" }
    char::writefile $out/walk_vvp_$corner.txt $log
    if {[lsearch -exact [split $log \n] END] < 0} { error "vvp did not reach the end of the sequence" }
    set l {}
    foreach {- r vals} [regexp -all -inline -line {^ROW (\d+) (.*)$} $log] {
        set x {}
        foreach o $outs v [split $vals] { dict set x $o $v }
        lappend l $x
    }
    if {[llength $l] != [llength $rows]} { error "vvp printed [llength $l] rows of [llength $rows]" }
    return $l
}
if {[info exists ::gates_only]} return
lassign $argv cell pex corner vfile out vec
if {$out eq ""} { char::die "usage: seqwalk.tcl CELL PEX.spice CORNER VERILOG OUTDIR [VECTORS.tsv]" }
if {[catch {seq::ins $cell} ins]} { char::die "$cell: $ins" }
if {![dict exists $seqwalk::vdef $corner]} { char::die "$cell: no Verilog corner for '$corner' (known: [dict keys $seqwalk::vdef])" }
foreach f [list $pex $vfile] { if {![file readable $f]} { char::die "$cell: cannot read $f" } }
set outs [seq::outs $cell]
file mkdir $out
if {$vec ne ""} {
    if {[catch {seqwalk::readvec $vec $ins $outs} rv]} { char::die "$cell: $rv" }
    lassign $rv rows exp; set what "[file tail [file dirname $vec]] ([llength $rows] rows)"
} else {
    set rows [seqwalk::walk $cell $seqwalk::steps]; set exp {}
    set what "seeded walk of [llength $rows] rows"
    set t "step\t[join $ins \t]\n"; set r 0
    foreach row $rows { append t "$r\t[join [lmap p $ins { dict get $row $p }] \t]\n"; incr r }
    char::writefile $out/walk_$corner.tsv $t
}
set tag "WALK $cell $corner"
if {[catch {seqwalk::spice $cell $pex $corner $rows $out} sp]} { puts "$tag: FAIL ngspice: $sp"; exit 1 }
if {[catch {seqwalk::verilog $cell $vfile $corner $rows $out} vl]} { puts "$tag: FAIL Verilog model: $vl"; exit 1 }
set bad {}; set n 0
set rep "row [join $ins { }] | ngspice [join $outs { }] | verilog [join $outs { }][expr {[llength $exp] ? " | expected" : ""}]\n"
for {set r 0} {$r < [llength $rows]} {incr r} {
    set s [lindex $sp $r]; set v [lindex $vl $r]; set e [lindex $exp $r]
    set why {}
    foreach o $outs {
        incr n
        if {[dict get $s $o] ni {0 1}} { lappend why "$o ngspice [dict get $s $o]" }
        if {[dict get $v $o] ni {0 1}} { lappend why "$o verilog [dict get $v $o]" }
        if {[dict get $s $o] ne [dict get $v $o]} { lappend why "$o ngspice [dict get $s $o] verilog [dict get $v $o]" }
        if {[dict exists $e $o]} {
            foreach src {ngspice verilog} val [list [dict get $s $o] [dict get $v $o]] {
                if {$val ne [dict get $e $o]} { lappend why "$o $src $val expected [dict get $e $o]" }
            }
        }
    }
    append rep "$r [join [dict values [lindex $rows $r]] { }] | [join [dict values $s] { }] | [join [dict values $v] { }][expr {[llength $e] ? " | [join [dict values $e] { }]" : ""}][expr {[llength $why] ? " BAD" : ""}]\n"
    if {[llength $why]} {
        set in [join [lmap p $ins { string cat $p=[dict get [lindex $rows $r] $p] }] { }]
        lappend bad "row $r ($in): [join [lsort -unique $why] {, }]"
    }
}
char::writefile $out/walk_$corner.txt $rep
if {[llength $bad]} {
    puts "$tag: FAIL $what: [llength $bad] row(s) differ: [join [lrange $bad 0 2] {; }][expr {[llength $bad] > 3 ? " (and [expr {[llength $bad]-3}] more)" : ""}]"
    exit 1
}
puts "$tag: $what x [llength $outs] output(s): ngspice and the Verilog model agree[expr {[llength $exp] ? " with the expected columns" : ""}] ($n samples)"
