# The sequential models' timing-check limits against the Liberty (issue 50): every number of every
# module of VERILOG that states timing checks (the localparams its behavioural checks use and the
# numbers of its specify $setuphold / $recrem / $width lines), in its typ branch and its
# DOTAPER_SLOW branch, must be the worst value of the Liberty table it comes from: the largest of
# the rise_constraint and fall_constraint tables of the pin's setup / hold / recovery / removal
# timing group (0 when all are negative: such a check never fires), or the pin's
# min_pulse_width_high / _low; equal within the 4 decimals the model prints (vc::tol). Fails,
# naming the cell, on a number off (the least of a table, another table's), on a limit of the
# Liberty with no model number (in localparams or in specify) and on a model number with no
# Liberty table; the cells are those of the Liberty files and of VERILOG together, so a Liberty or
# a model short by whole cells fails (issue 52).
#   tclsh verilog/vcheck.tcl VERILOG TYP.lib SLOW.lib   one PASS/FAIL line per sequential cell,
#                                                       exit 1 on a FAIL, 2 on bad input
source [file dirname [info script]]/../flow/libread.tcl
namespace eval vc { variable tol 5e-5 }
# a model number x against the Liberty's worst l: equal within the model's 4-decimal print
proc vc::same {x l} { variable tol; expr {abs($x - $l) <= $tol + 1e-12} }
proc vc::nums {s} { regexp -all -inline {[-+0-9.eE]+} $s }
# the worst limit per check of every cell of a Liberty with constraints: cell -> {NAME {worst least}}
# NAME as the models name them: SETUP_RISING_D, RECOVERY_RISING_RESET_B, MPW_HIGH_CLK, ...
proc vc::liblimits {f} {
    set lib [libread::file $f]
    set out {}
    foreach c [libread::kids $lib cell] {
        set cell [lindex [dict get $c args] 0]
        set lim {}
        foreach p [libread::kids $c pin] {
            set pin [lindex [dict get $p args] 0]
            foreach {a n} {min_pulse_width_high MPW_HIGH min_pulse_width_low MPW_LOW} {
                set v [libread::attr $p $a]
                if {$v ne ""} { dict set lim ${n}_$pin [list $v $v] }
            }
            foreach t [libread::kids $p timing] {
                set ty [libread::attr $t timing_type]
                if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $ty]} continue
                set vals {}
                foreach k {rise_constraint fall_constraint} { foreach g [libread::kids $t $k] { lappend vals {*}[vc::nums [libread::attr $g values]] } }
                if {![llength $vals]} continue
                set vals [lsort -real $vals]
                dict set lim [string toupper $ty]_$pin [list [expr {max(0.0, [lindex $vals end])}] [expr {max(0.0, [lindex $vals 0])}]]
            }
        }
        if {[dict size $lim]} { dict set out $cell $lim }
    }
    return $out
}
# the timing-check numbers of a Verilog file: module -> {typ {NAME value ...} slow {...}} for the
# localparams (key lp) and the specify lines (key sp), and the names a line could not give (bad)
proc vc::modules {f} {
    set fd [open $f]; set t [read $fd]; close $fd
    set out {}
    foreach piece [split [string map [list "\nendmodule" "\x01"] $t] "\x01"] {
        if {![regexp {\nmodule (\w+) \(} $piece -> name]} continue
        set m [dict create lp {typ {} slow {}} sp {typ {} slow {}} bad {}]
        set br ""; set any 0
        foreach l [split $piece \n] {
            set l [string trim $l]
            if {$l eq "`ifdef DOTAPER_SLOW"} { set br slow; continue }
            if {$l eq "`else" && $br eq "slow"} { set br typ; continue }
            if {$l eq "`endif"} { set br ""; continue }
            if {[regexp {^localparam real ((?:SETUP|HOLD|RECOVERY|REMOVAL)_(?:RISING|FALLING)_\w+|MPW_(?:HIGH|LOW)_\w+) = ([-+0-9.eE]+);$} $l -> n v]} {
                set any 1
                if {$br eq ""} { dict lappend m bad "localparam $n outside the typ/slow branches"; continue }
                dict set m lp $br $n $v; continue
            }
            set e ""
            if {[regexp {^\$setuphold\((posedge|negedge) (\w+), (\w+), ([-+0-9.eE]+), ([-+0-9.eE]+), \w+\);$} $l -> edge ref d s h]} {
                set ed [expr {$edge eq "posedge" ? "RISING" : "FALLING"}]
                set e [list SETUP_${ed}_$d $s HOLD_${ed}_$d $h]
            } elseif {[regexp {^\$recrem\((posedge|negedge) (\w+), (posedge|negedge) (\w+), ([-+0-9.eE]+), ([-+0-9.eE]+), \w+\);$} $l -> - ctl edge ref r m2]} {
                set ed [expr {$edge eq "posedge" ? "RISING" : "FALLING"}]
                set e [list RECOVERY_${ed}_$ctl $r REMOVAL_${ed}_$ctl $m2]
            } elseif {[regexp {^\$width\((posedge|negedge) (\w+), ([-+0-9.eE]+), [^,]+, \w+\);$} $l -> edge p w]} {
                set e [list MPW_[expr {$edge eq "posedge" ? "HIGH" : "LOW"}]_$p $w]
            } elseif {[regexp {^\$(setuphold|recrem|width|setup|hold|recovery|removal|period|skew)\(} $l]} {
                dict lappend m bad "specify line not read: $l"; continue
            }
            if {$e eq ""} continue
            set any 1
            if {$br eq ""} { dict lappend m bad "specify check outside the typ/slow branches: $l"; continue }
            foreach {n v} $e { dict set m sp $br $n $v }
        }
        if {$any || [llength [dict get $m bad]]} { dict set out $name $m }
    }
    return $out
}
# one cell at both corners: the list of what differs (empty: all as the Liberty)
proc vc::cell {cell m L} {
    set why {}
    foreach k {typ slow} {
        set ll [expr {[dict exists $L $k $cell] ? [dict get $L $k $cell] : {}}]
        if {![llength $ll]} { lappend why "$k: the Liberty has no timing-check limit for this cell"; continue }
        if {$m eq ""} { lappend why "$k: no module with timing checks in the Verilog ([dict size $ll] Liberty limits)"; continue }
        foreach src {lp sp} what {localparam specify} {
            set mv [dict get $m $src $k]
            dict for {n wl} $ll {
                lassign $wl w least
                if {![dict exists $mv $n]} { lappend why "$k $what: no $n (Liberty worst [format %g $w])"; continue }
                set x [dict get $mv $n]
                if {![vc::same $x $w]} {
                    lappend why "$k $what $n = $x, the Liberty's worst is [format %g $w][expr {$least != $w && [vc::same $x $least] ? " (the model has the table's least)" : ""}]"
                }
            }
            dict for {n x} $mv { if {![dict exists $ll $n]} { lappend why "$k $what $n = $x: no such Liberty table" } }
        }
    }
    if {$m ne ""} { foreach b [dict get $m bad] { lappend why $b } }
    return $why
}
if {[info exists ::gates_only]} return
lassign $argv vf tl sl
if {$sl eq ""} { puts stderr "usage: vcheck.tcl VERILOG TYP.lib SLOW.lib"; exit 2 }
foreach f [list $vf $tl $sl] { if {![file readable $f]} { puts stderr "vcheck: cannot read $f"; exit 2 } }
if {[catch {vc::modules $vf} mods]} { puts stderr "vcheck: $vf: $mods"; exit 2 }
if {[catch {dict create typ [vc::liblimits $tl] slow [vc::liblimits $sl]} L]} { puts stderr "vcheck: $L"; exit 2 }
set cells [lsort -unique [concat [dict keys $mods] [dict keys [dict get $L typ]] [dict keys [dict get $L slow]]]]
if {![llength $cells]} { puts "FAIL vcheck: no sequential cell in $vf, $tl or $sl"; exit 1 }
set bad 0; set n 0
foreach cell $cells {
    set why [vc::cell $cell [expr {[dict exists $mods $cell] ? [dict get $mods $cell] : ""}] $L]
    set nl [expr {[dict exists $L typ $cell] ? [dict size [dict get $L typ $cell]] : 0}]
    incr n $nl
    if {[llength $why]} { puts "FAIL vcheck $cell: [llength $why] timing-check numbers differ from the Liberty's worst: [join [lrange $why 0 5] {; }]"; incr bad } \
    else { puts "PASS vcheck $cell: all $nl limits (localparams and specify, typ and slow) are the Liberty's worst" }
}
if {$bad} { puts "FAIL vcheck: $bad of [llength $cells] sequential cells differ"; exit 1 }
puts "PASS vcheck: all [llength $cells] sequential cells, $n limits per corner, as the Liberty's worst"
