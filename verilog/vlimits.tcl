# The sequential models' timing checks in simulation (issue 50): for every limit of every sequential
# cell, the Liberty's worst value L (verilog/vcheck.tcl vc::liblimits, the Liberty itself, not the
# model) at typ and at slow (+define+DOTAPER_SLOW), Icarus runs the model of VERILOG with the
# checked event just inside the limit (L - d: the stored state must become x) and just outside
# (L + d: the clean result), d = vl::d; a limit below d (a removal or hold whose tables are all
# negative: 0) has no inside case. Each case is one instance of the cell with its own stimulus
# (cells/<cell>/<cell>.seq gives the pins' roles): setup / hold / recovery / removal by the data or
# control edge against the clock edge, pulse widths by the pulse. CASES (optional, a TSV
# "cell corner limit offset expected") adds fixed rows, e.g. the shared case c-vcheck-limits.
#   tclsh verilog/vlimits.tcl VERILOG TYP.lib SLOW.lib OUTDIR [CASES]
#     one PASS/FAIL line per cell and corner (and one for the fixed rows), exit 1 on a FAIL, 2 on bad input
set here [file dirname [file normalize [info script]]]
source $here/../char/common.tcl
set ::gates_only 1
source $here/vcheck.tcl
unset ::gates_only
namespace eval vl { variable d 0.005 }
# one case: {name want events read out init} for limit NAME of CELL at offset X (ns); "" if the
# limit is not one this bench knows (a FAIL of the cell). events {time pin value}
proc vl::case {spec name x} {
    set ty [dict get $spec type]
    set out [lindex [dict get $spec outs] 0]
    switch $ty {
        ff {
            set C [dict get $spec clock]; set D [dict get $spec data]; set R [dict get $spec clear]
            set S [expr {[dict exists $spec preset] ? [dict get $spec preset] : ""}]
            set init [list $C 0 $D 0 $R 0]; if {$S ne ""} { lappend init $S 1 }
            set ev [list [list 5 $R 1]]
            switch -- $name \
                SETUP_RISING_$D { lappend ev [list [expr {40-$x}] $D 1] {40 C 1}; set want 1 } \
                HOLD_RISING_$D { lappend ev {30 D 1} {40 C 1} [list [expr {40+$x}] $D 0]; set want 1 } \
                RECOVERY_RISING_$R { lappend ev {30 D 1} [list 30 $R 0] [list [expr {40-$x}] $R 1] {40 C 1}; set want 1 } \
                REMOVAL_RISING_$R { lappend ev {30 D 1} [list 30 $R 0] {40 C 1} [list [expr {40+$x}] $R 1]; set want 0 } \
                MPW_HIGH_$C { lappend ev {30 D 1} {40 C 1} [list [expr {40+$x}] $C 0]; set want 1 } \
                MPW_LOW_$C { lappend ev {30 C 1} {32 D 1} {35 C 0} [list [expr {35+$x}] $C 1]; set want 1 } \
                MPW_LOW_$R { lappend ev [list 35 $R 0] [list [expr {35+$x}] $R 1]; set want 0 } \
                RECOVERY_RISING_$S { lappend ev [list 30 $S 0] [list [expr {40-$x}] $S 1] {40 C 1}; set want 0 } \
                REMOVAL_RISING_$S { lappend ev [list 30 $S 0] {40 C 1} [list [expr {40+$x}] $S 1]; set want 1 } \
                MPW_LOW_$S { lappend ev [list 35 $S 0] [list [expr {35+$x}] $S 1]; set want 1 } \
                default { return "" }
            set ev [string map [list " C " " $C " " D " " $D "] $ev]
        }
        latch {
            set G [dict get $spec enable]; set D [dict get $spec data]
            set init [list $G 0 $D 0]; set ev {}
            switch -- $name \
                SETUP_FALLING_$D { lappend ev [list 30 $G 1] [list [expr {40-$x}] $D 1] [list 40 $G 0]; set want 1 } \
                HOLD_FALLING_$D { lappend ev [list 30 $G 1] [list 32 $D 1] [list 40 $G 0] [list [expr {40+$x}] $D 0]; set want 1 } \
                MPW_HIGH_$G { lappend ev [list 30 $D 1] [list 40 $G 1] [list [expr {40+$x}] $G 0]; set want 1 } \
                default { return "" }
        }
        icg {
            set C [dict get $spec clock]; set E [dict get $spec enable]
            set init [list $C 0 $E 0]; set ev {}
            switch -- $name \
                SETUP_RISING_$E { lappend ev [list [expr {40-$x}] $E 1] [list 40 $C 1]; set want 1 } \
                HOLD_RISING_$E { lappend ev [list 30 $E 1] [list 40 $C 1] [list [expr {40+$x}] $E 0]; set want 1 } \
                default { return "" }
        }
    }
    # read 1 ns after the last event (before any later edge could overwrite an x)
    set last 0.0; foreach e $ev { set last [expr {max($last, [lindex $e 0])}] }
    return [list $want $ev [expr {$last + 1.0}] $out $init]
}
# the testbench of CELL (module pins PINS) with the cases {tag case}: Verilog text
proc vl::tb {cell pins cases} {
    set o "`timescale 1ns/1fs\nmodule tb;\n"
    set i 0
    foreach tc $cases {
        lassign $tc tag c
        lassign $c want ev rd out init
        foreach p $pins { append o "    wire w${i}_$p;\n" }
        foreach {p v} $init { append o "    reg r${i}_$p = 1'b$v;\n    assign w${i}_$p = r${i}_$p;\n" }
        append o "    $cell u$i ([join [lmap p $pins { string cat ".$p\(w${i}_$p\)" }] {, }]);\n"
        foreach e $ev { lassign $e t p v; append o "    initial #[format %.6f $t] r${i}_$p = 1'b$v;\n" }
        append o "    initial #[format %.6f $rd] \$display(\"CASE $i %b\", w${i}_$out);\n"
        incr i
    }
    append o "endmodule\n"
    return $o
}
# run the cases of CELL at CORNER: list of {tag want got}
proc vl::run {vf cell corner cases dir} {
    set fd [open $vf]; set t [read $fd]; close $fd
    if {![regexp "\\nmodule $cell \\((\[^;\]*?)\\n\\)" $t -> hdr]} { error "no module $cell in $vf" }
    set pins {}
    foreach l [split $hdr \n] { if {[regexp {^\s*(input|output) (\w+)} $l -> - p]} { lappend pins $p } }
    file mkdir $dir
    set f $dir/${cell}_$corner
    set fd [open $f.v w]; puts -nonewline $fd [vl::tb $cell $pins $cases]; close $fd
    set defs [expr {$corner eq "slow" ? "-DDOTAPER_SLOW" : ""}]
    if {[catch {exec iverilog -g2012 {*}$defs -o $f.vvp $vf $f.v 2>@1} e]} { error "iverilog: [string range $e 0 300]" }
    if {[catch {exec vvp -n $f.vvp} r]} { error "vvp: [string range $r 0 300]" }
    set got {}
    foreach {- i v} [regexp -all -inline -line {^CASE (\d+) (\S+)$} $r] { dict set got $i $v }
    set res {}; set i 0
    foreach tc $cases {
        lassign $tc tag c
        lappend res [list $tag [lindex $c 0] [expr {[dict exists $got $i] ? [dict get $got $i] : "none"}]]
        incr i
    }
    return $res
}
if {[info exists ::gates_only]} return
lassign $argv vf tl sl dir casef
if {$dir eq ""} { puts stderr "usage: vlimits.tcl VERILOG TYP.lib SLOW.lib OUTDIR \[CASES\]"; exit 2 }
foreach f [list $vf $tl $sl] { if {![file readable $f]} { puts stderr "vlimits: cannot read $f"; exit 2 } }
if {$casef ne "" && ![file readable $casef]} { puts stderr "vlimits: cannot read $casef"; exit 2 }
if {[catch {dict create typ [vc::liblimits $tl] slow [vc::liblimits $sl]} L]} { puts stderr "vlimits: $L"; exit 2 }
if {[catch {vc::modules $vf} mods]} { puts stderr "vlimits: $vf: $mods"; exit 2 }
set bad 0; set ncase 0
foreach k {typ slow} {
    # the cells: those with limits in the corner's Liberty and the modules with timing checks together
    # (issue 52: a Liberty short by whole cells must fail, not shrink the check)
    foreach cell [lsort -unique [concat [dict keys [dict get $L $k]] [dict keys $mods]]] {
        if {![dict exists $L $k $cell]} { puts "FAIL vlimits $cell $k: the model has timing checks, the $k Liberty no limit of this cell"; incr bad; continue }
        if {[catch {seq::spec $cell} spec]} { puts "FAIL vlimits $cell $k: $spec"; incr bad; continue }
        set cases {}; set why {}; set nin 0
        dict for {n wl} [dict get $L $k $cell] {
            set w [lindex $wl 0]
            foreach {side x} [list inside [expr {$w - $vl::d}] outside [expr {$w + $vl::d}]] {
                if {$side eq "inside" && $x <= 0} continue
                set c [vl::case $spec $n $x]
                if {$c eq ""} { lappend why "$n: no case for this limit"; break }
                if {$side eq "inside"} { set c [lreplace $c 0 0 x]; incr nin }
                lappend cases [list "$n $side ([format %.4f $x] ns, limit [format %g $w])" $c]
            }
        }
        if {[llength $cases] && [catch {vl::run $vf $cell $k $cases $dir} res]} { lappend why $res; set res {} } elseif {![llength $cases]} { set res {} }
        foreach r $res { lassign $r tag want got; incr ncase; if {$got ne $want} { lappend why "$tag: Q $got, want $want" } }
        if {[llength $why]} { puts "FAIL vlimits $cell $k: [llength $why] cases wrong: [join [lrange $why 0 4] {; }]"; incr bad } \
        else { puts "PASS vlimits $cell $k: [llength $res] cases, every limit just outside clean and [expr {$nin}] just inside x (Liberty worst, d [format %g $vl::d] ns)" }
    }
}
# the fixed rows
if {$casef ne ""} {
    set fd [open $casef]; set rows [split [string trim [read $fd]] \n]; close $fd
    set per {}; set why {}; set nrow 0
    foreach r $rows {
        if {[string index $r 0] eq "#" || [string trim $r] eq ""} continue
        if {[llength $r] != 5} { puts stderr "vlimits: $casef: '$r' is not 'cell corner limit offset expected'"; exit 2 }
        lassign $r cell k n x want
        if {[catch {seq::spec $cell} spec]} { lappend why "$cell: $spec"; continue }
        set c [vl::case $spec $n $x]
        if {$c eq ""} { lappend why "$cell $k $n: no case for this limit"; continue }
        dict lappend per "$cell $k" [list "$n at $x ns" [lreplace $c 0 0 $want]]
    }
    dict for {ck cases} $per {
        lassign $ck cell k
        if {[catch {vl::run $vf $cell $k $cases $dir/cases} res]} { lappend why "$cell $k: $res"; continue }
        foreach r $res { lassign $r tag want got; incr nrow; if {$got ne $want} { lappend why "$cell $k $tag: Q $got, want $want" } }
    }
    set nm [file tail $casef]
    if {[llength $why]} { puts "FAIL vlimits $nm: [llength $why] rows wrong: [join [lrange $why 0 4] {; }]"; incr bad } \
    else { puts "PASS vlimits $nm: all $nrow rows as the case states" }
}
exit [expr {$bad ? 1 : 0}]
