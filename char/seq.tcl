# Dotaper sequential cells (issue 14): the cell's kind file cells/<cell>/<cell>.seq, a Tcl
# dict: type ff|latch|icg and the pin roles (ff: clock data clear [preset]; latch: enable
# data; icg: clock enable) and outs. Sourced by char/common.tcl.
namespace eval seq {
    # spec file of a cell other than cells/<cell>/<cell>.seq (damage copies): cell -> file
    variable specfile {}
}
proc seq::spec {cell} {
    variable specfile
    set f [expr {[dict exists $specfile $cell] ? [dict get $specfile $cell] : "$char::root/cells/$cell/$cell.seq"}]
    set d [string trim [char::readfile $f]]
    if {[catch {dict size $d}] || ![dict exists $d type] || ![dict exists $d outs]} { error "$f: not a dict with type and outs" }
    set need [dict get {ff {clock data clear} latch {enable data} icg {clock enable}} [dict get $d type]]
    foreach k $need { if {![dict exists $d $k]} { error "$f: type [dict get $d type] needs '$k'" } }
    return $d
}
# input pins in port order of the layout (clock/enable first, as the .subckt)
proc seq::ins {cell} {
    set s [spec $cell]
    set l {}
    foreach k {clock enable data clear preset} { if {[dict exists $s $k]} { lappend l [dict get $s $k] } }
    return $l
}
proc seq::outs {cell} { dict get [spec $cell] outs }
# Clocked sequence of the cell: list of steps {inputs-set expected-outputs comment}; every
# step lasts one step time, inputs switch at its start, outputs are sampled at its end.
# Inputs not named keep their value. The first step sets every input.
proc seq::steps {cell} {
    set s [spec $cell]
    switch [dict get $s type] {
        ff {
            set C [dict get $s clock]; set D [dict get $s data]; set R [dict get $s clear]
            set S [expr {[dict exists $s preset] ? [dict get $s preset] : ""}]
            set init [list $C 0 $D 1 $R 0]; if {$S ne ""} { lappend init $S 1 }
            set l [list \
                [list $init 0 "reset asserted"] \
                [list [list $C 1] 0 "clock edge with D=1 during reset: reset wins"] \
                [list [list $C 0] 0 ""] \
                [list [list $R 1] 0 "reset released, clock low: state kept"] \
                [list [list $C 1] 1 "capture 1"] \
                [list [list $D 0] 1 "D toggles while CLK high: hold"] \
                [list [list $D 1] 1 ""] \
                [list [list $D 0 $C 0] 1 "clock falls: hold"] \
                [list [list $D 1] 1 "D toggles while CLK low: hold"] \
                [list [list $D 0] 1 ""] \
                [list [list $C 1] 0 "capture 0"] \
                [list [list $D 1] 0 "D toggles while CLK high: hold"] \
                [list [list $C 0] 0 ""] \
                [list [list $D 0] 0 "D toggles while CLK low: hold"] \
                [list [list $D 1] 0 ""] \
                [list [list $C 1] 1 "capture 1"] \
                [list [list $R 0] 0 "asynchronous reset mid-cycle (CLK high)"] \
                [list [list $R 1] 0 "reset released while CLK high: state kept"] \
                [list [list $C 0] 0 ""] \
                [list [list $C 1] 1 "first edge after release captures"] \
                [list [list $C 0 $R 0] 0 "reset while CLK low"] \
                [list [list $C 1] 0 "clock edge during reset"] \
                [list [list $C 0 $R 1] 0 ""] \
                [list [list $C 1] 1 "capture 1"] ]
            if {$S ne ""} {
                lappend l [list [list $C 0 $D 0] 1 ""] \
                    [list [list $C 1] 0 "capture 0"] \
                    [list [list $S 0] 1 "asynchronous set mid-cycle (CLK high)"] \
                    [list [list $C 0] 1 ""] \
                    [list [list $C 1] 1 "clock edge with D=0 during set: set wins"] \
                    [list [list $R 0] R "set and reset asserted: both outputs low"] \
                    [list [list $S 1] 0 "set released: reset holds"] \
                    [list [list $C 0 $S 0 $R 1] 1 "set only, clock low"] \
                    [list [list $S 1] 1 "set released: state kept"] \
                    [list [list $C 1] 0 "capture 0"]
            }
            # expected outputs: Q, Q_N; "R" (both set and reset) = both low
            return [lmap st $l { lassign $st in q c; list $in [expr {$q eq "R" ? {0 0} : [list $q [expr {!$q}]]}] $c }]
        }
        latch {
            set G [dict get $s enable]; set D [dict get $s data]
            set l [list \
                [list [list $G 1 $D 0] 0 "transparent"] \
                [list [list $D 1] 1 "transparent: follows D"] \
                [list [list $D 0] 0 ""] \
                [list [list $D 1] 1 ""] \
                [list [list $G 0] 1 "closed: holds 1"] \
                [list [list $D 0] 1 "D toggles while closed: hold"] \
                [list [list $D 1] 1 ""] \
                [list [list $D 0] 1 ""] \
                [list [list $G 1] 0 "opens: follows D"] \
                [list [list $G 0] 0 "closed: holds 0"] \
                [list [list $D 1] 0 "D toggles while closed: hold"] \
                [list [list $D 0] 0 ""] \
                [list [list $D 1] 0 ""] \
                [list [list $G 1] 1 "opens"] ]
            return [lmap st $l { lassign $st in q c; list $in [list $q] $c }]
        }
        icg {
            set C [dict get $s clock]; set E [dict get $s enable]
            set l [list \
                [list [list $C 0 $E 0] 0 "disabled"] \
                [list [list $C 1] 0 "disabled: clock blocked"] \
                [list [list $C 0] 0 ""] \
                [list [list $E 1] 0 "enabled while CLK low"] \
                [list [list $C 1] 1 "enabled: clock passes"] \
                [list [list $E 0] 1 "enable falls while CLK high: no glitch"] \
                [list [list $E 1] 1 ""] \
                [list [list $E 0] 1 ""] \
                [list [list $C 0] 0 "clock falls"] \
                [list [list $C 1] 0 "disabled: clock blocked"] \
                [list [list $E 1] 0 "enable rises while CLK high: no glitch"] \
                [list [list $C 0] 0 ""] \
                [list [list $C 1] 1 "enabled: clock passes"] \
                [list [list $C 0] 0 ""] ]
            return [lmap st $l { lassign $st in q c; list $in [list $q] $c }]
        }
    }
}
