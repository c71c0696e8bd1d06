# MOS devices in a CDL as M-cards, the form of the kit's own CDL (sg13g2_stdcell.cdl):
#   M<name> D G S B sg13_hv_nmos m=1 w=<total width> l=<L> ng=<fingers>
# The kit's KLayout LVS reads only M-cards as MOS devices (an `X... sg13_hv_nmos` line is a
# call of an unknown subcircuit and leaves the reference empty); its reader takes the device
# width as w*m and ignores ng, so w is the total width of all fingers and m stays 1.
# netgen (kit setup) adds the widths of parallel devices and ignores ng, so it agrees.
#
# usage: tclsh flow/cdl_mcards.tcl FILE.cdl...         rewrite X-card MOS lines in place
#        tclsh flow/cdl_mcards.tcl -check FILE.cdl...  FAIL (exit 1) on any X-card MOS, naming the cell
#        tclsh flow/cdl_mcards.tcl -netgen IN.cdl OUT.cdl  copy for netgen: M-card MOS (and the
#                                        kit's D-card antenna diodes, w and l kept) as X-cards
# netgen compares against Magic's extraction, which writes every MOS as an X-card (a call of
# the kit's sg13_hv_* subcircuit); it matches only like with like, so flow/lvs.tcl and
# flow/block/lvs.tcl hand netgen this copy (`M<name> ...` -> `XM<name> ...`, nothing else changed).
# An X-card line `X<name> D G S B <model> w=W l=L [m=M]` becomes `M<name> ...` (the X is
# dropped; an M is prefixed if the rest does not start with M) with w = W*M, ng = M.
proc usage {} { puts stderr "usage: tclsh cdl_mcards.tcl \[-check\] FILE.cdl... | -netgen IN.cdl OUT.cdl"; exit 2 }
set check 0
set MOS {sg13_(?:hv|lv)_(?:n|p)mos}
if {[lindex $argv 0] eq "-netgen"} {
    if {[llength $argv] != 3} usage
    lassign $argv - in out
    if {[catch {open $in} fd]} { puts stderr "cdl_mcards: cannot read $in"; exit 2 }
    set o {}
    foreach ln [split [read -nonewline $fd] \n] {
        set w [regexp -all -inline {\S+} $ln]
        if {[regexp -nocase {^m} [lindex $w 0]] && [llength $w] >= 6 && [regexp -nocase "^$MOS\$" [lindex $w 5]]} { set ln X$ln }
        # a kit diode (D<name> anode cathode dantenna|dpantenna m=1 w= l= a= p=, the kit's CDL form):
        # Magic extracts it as an X-card with w and l only
        if {[regexp -nocase {^d} [lindex $w 0]] && [llength $w] >= 4 && [regexp -nocase {^dp?antenna$} [lindex $w 3]]} {
            set ln [join [concat X[lindex $w 0] [lrange $w 1 3] [lsearch -all -inline -regexp -nocase [lrange $w 4 end] {^[wl]=}]] " "]
        }
        lappend o $ln
    }
    close $fd
    set fd [open $out w]; puts $fd [join $o \n]; close $fd
    exit 0
}
if {[lindex $argv 0] eq "-check"} { set check 1; set argv [lrange $argv 1 end] }
if {![llength $argv]} usage
foreach f $argv { if {![file readable $f]} { puts stderr "cdl_mcards: cannot read $f"; exit 2 } }

# value with a SPICE suffix -> microns
proc um {v} {
    if {![regexp -nocase {^([0-9.eE+-]+)(u|n|p|m)?$} $v -> x s]} { error "bad value $v" }
    return [expr {$x * [dict get {"" 1e6 u 1 n 1e-3 p 1e-6 m 1e3} [string tolower $s]]}]
}
set nbad 0
foreach f $argv {
    set fd [open $f]; set lines [split [read -nonewline $fd] \n]; close $fd
    set out {}; set cell ?; set changed 0
    foreach ln $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $ln -> c]} { set cell $c }
        set w [regexp -all -inline {\S+} $ln]
        if {[regexp -nocase {^x} [lindex $w 0]] && [llength $w] >= 6 && [regexp -nocase "^$MOS\$" [lindex $w 5]]} {
            if {$check} { puts "CDL $cell: FAIL X-card MOS `[lindex $w 0]` in $f (write M-cards: tclsh flow/cdl_mcards.tcl $f)"; incr nbad; continue }
            set p [dict create m 1]
            foreach kv [lrange $w 6 end] {
                if {![regexp {^([^=]+)=(.*)$} $kv -> k v]} { puts stderr "cdl_mcards: $f: cannot read `$kv` in: $ln"; exit 2 }
                dict set p [string tolower $k] $v
            }
            foreach k {w l} { if {![dict exists $p $k]} { puts stderr "cdl_mcards: $f: no $k= in: $ln"; exit 2 } }
            set m [dict get $p m]
            if {![string is integer -strict $m] || $m < 1} { puts stderr "cdl_mcards: $f: m=$m is not a finger count in: $ln"; exit 2 }
            set ng [expr {[dict exists $p ng] ? [dict get $p ng] * $m : $m}]
            set wt [format %.6g [expr {[um [dict get $p w]] * $m}]]u
            set extra [lmap k [dict keys $p] { if {$k in {m w l ng}} continue; expr {"$k=[dict get $p $k]"} }]
            set name [string range [lindex $w 0] 1 end]
            if {![regexp -nocase {^m} $name]} { set name M$name }
            lappend out [join [concat [list $name] [lrange $w 1 5] m=1 w=$wt l=[dict get $p l] ng=$ng $extra] " "]
            set changed 1
        } else { lappend out $ln }
    }
    if {!$check && $changed} { set fd [open $f w]; puts $fd [join $out \n]; close $fd; puts "converted $f" }
}
if {$check} {
    if {$nbad} { exit 1 }
    puts "CDL: PASS no X-card MOS in [llength $argv] file(s)"
}
