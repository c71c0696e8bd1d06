# The stated capacitance of a decap cell, and the gate that holds a measurement to it.
#   cells/<cell>/<cell>.decap is the one place where a decap's capacitance is stated: the
#   small-signal capacitance VDD-VSS (fF) of the C-extracted cell at 1 MHz, VDD at the corner's
#   supply, per Liberty corner (typ slow fast), and the tolerance of the check (tol_pct, %).
#   Lines "key value"; # starts a comment. Read by flow/dccheck.tcl (the check),
#   char/liberty.tcl (decap_capacitance, pF) and char/datasheet.tcl.
#   decap::stated FILE      -> dict {typ C slow C fast C tol_pct T} (fails on a malformed file)
#   decap::gate M S TOL     -> "ok", or a failure text: measured M (fF) more than TOL % from S
namespace eval decap {
    variable corners {typ slow fast}
}
proc decap::stated {file} {
    variable corners
    if {![file readable $file]} { error "no stated capacitance: cannot read $file" }
    set fd [open $file]; set t [read $fd]; close $fd
    set d {}
    foreach line [split $t \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[llength $line] != 2} { error "$file: bad line '$line' (expected: key value)" }
        lassign $line k v
        if {$k ni [concat $corners tol_pct]} { error "$file: unknown key '$k' (known: $corners tol_pct)" }
        if {[dict exists $d $k]} { error "$file: '$k' given twice" }
        if {![string is double -strict $v] || $v <= 0} { error "$file: $k '$v' is not a positive number" }
        dict set d $k $v
    }
    foreach k [concat $corners tol_pct] {
        if {![dict exists $d $k]} { error "$file: no '$k'" }
    }
    if {[dict get $d tol_pct] >= 100} { error "$file: tol_pct [dict get $d tol_pct] is not below 100" }
    return $d
}
# measured and stated in the same unit; passes when |measured - stated| <= tol_pct % of stated
proc decap::gate {measured stated tol_pct} {
    foreach {n v} [list measured $measured stated $stated tolerance $tol_pct] {
        if {![string is double -strict $v]} { return "$n '$v' is not a number" }
    }
    if {$stated <= 0} { return "stated capacitance $stated is not positive" }
    set dev [expr {100.0*($measured - $stated)/$stated}]
    if {abs($dev) > $tol_pct} {
        return "capacitance [format %.2f $measured] fF is [format %+.2f $dev] % from the stated [format %g $stated] fF (tolerance +-[format %g $tol_pct] %)"
    }
    return ok
}
