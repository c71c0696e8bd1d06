# Dotaper figures: one measured value per brief figure row (spec/brief.tsv, kind figure).
#   tclsh flow/figure.tcl <id> <value> <where-measured>
#   source flow/figure.tcl; figure::put <id> <value> <where-measured>
#   tclsh flow/figure.tcl -drop <id>           (before measuring: a failed run leaves no value)
#   tclsh flow/figure.tcl -note <id> <text>    (a measurement that does not count, shown as such)
# writes build/figures/<id>.tsv, one line "<id>\t<value>\t<where>", replacing the file an
# earlier run wrote. The unmet checker (flow/unmet.tcl) collects build/figures/*.tsv into
# build/figures.tsv and compares each value with the row's target.
# FIGURE_DIR overrides the folder (damage tests working on copies must set it to a scratch
# folder, so that a damaged copy never writes a figure of the library).
# The id must be a figure row of spec/brief.tsv (when that file exists); the value a number.
# Bad input: one line on stderr, exit 2 (as a command); an error (as a procedure).
namespace eval figure {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
proc figure::dir {} {
    variable root
    if {[info exists ::env(FIGURE_DIR)] && $::env(FIGURE_DIR) ne ""} { return $::env(FIGURE_DIR) }
    return [file join $root build figures]
}
# the figure ids of the brief, or {} when the brief is not there
proc figure::ids {} {
    variable root
    set f [file join $root spec brief.tsv]
    if {![file readable $f]} { return {} }
    set fd [open $f]; set ids {}
    while {[gets $fd line] >= 0} {
        set c [split $line \t]
        if {[lindex $c 0] eq "figure"} { lappend ids [lindex $c 1] }
    }
    close $fd
    return $ids
}
proc figure::put {id value where} {
    if {![regexp {^[A-Za-z0-9_.+-]+$} $id]} { error "figure: bad id '$id'" }
    set ids [figure::ids]
    if {[llength $ids] && $id ni $ids} { error "figure: '$id' is not a figure row of spec/brief.tsv" }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figure: $id: value '$value' is not a finite number"
    }
    set where [string trim [regsub -all {[\t\r\n]+} $where " "]]
    if {$where eq ""} { error "figure: $id: where it was measured is missing" }
    set d [figure::dir]
    file mkdir $d
    set f [file join $d $id.tsv]
    file delete -force [file join $d $id.note]
    set fd [open $f.tmp w]; puts $fd "$id\t$value\t$where"; close $fd
    file rename -force $f.tmp $f
    return $f
}
# before measuring: remove the figure (and its note), so that a run that cannot measure it
# leaves none (a step that fails never keeps the value of an earlier run)
proc figure::drop {id} {
    set d [figure::dir]
    file delete -force [file join $d $id.tsv] [file join $d $id.note]
}
# a measurement that does not count for the row (e.g. CI's time on other than 2 cores): shown
# in the unmet list beside "not built"
proc figure::note {id text} {
    set ids [figure::ids]
    if {[llength $ids] && $id ni $ids} { error "figure: '$id' is not a figure row of spec/brief.tsv" }
    set d [figure::dir]
    file mkdir $d
    file delete -force [file join $d $id.tsv]
    set fd [open [file join $d $id.note] w]; puts $fd [string trim [regsub -all {[\t\r\n]+} $text " "]]; close $fd
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh flow/figure.tcl <id> <value> <where-measured> | -drop <id> | -note <id> <text>"
    switch -- [lindex $::argv 0] {
        -drop { set n 2; set cmd figure::drop }
        -note { set n 3; set cmd figure::note }
        default { set n 3; set cmd figure::put }
    }
    if {[llength $::argv] != $n} { puts stderr $usage; exit 2 }
    set a [expr {$cmd eq "figure::put" ? $::argv : [lrange $::argv 1 end]}]
    if {[catch {$cmd {*}$a} msg]} { puts stderr $msg; exit 2 }
}
