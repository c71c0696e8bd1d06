# The independent bench's measurements, kept in indep/cache/<corner>.meas.gz (committed by
# `make indep-update`) and keyed by the sha256 of everything a measurement depends on: the cell's
# extracted netlist, the Liberty its sample points come from (the corner's whole file, as make's
# dependency), the simulation scripts (indep/indep.mk INDEP_SRC) and the cell's .tt/.seq/.when
# (issue 40: simulating every cell at three corners was some 35 CPU-minutes of every CI run). A
# cell whose key matches takes its measurements from the cache; any other is simulated. CI proves
# the bench reproduces the cache by simulating a sample again (INDEP_REPRO of indep/indep.mk,
# indep/repro.sh) and comparing the measurements line by line (all but the CPU-time line).
# The check itself (indep.tcl check, tests/indep.sh) judges the Liberty from the measurements on
# every run, cached or not.
#   tclsh indep/cache.tcl key CORNER CELL LIB             print the key
#   tclsh indep/cache.tcl get CORNER CELL LIB OUT.meas    exit 0 and write OUT on a hit, 1 on a miss
#   tclsh indep/cache.tcl put CORNER OUT.gz CELL=LIB...   write the cache of CORNER from build/indep/CORNER/*.meas
#   tclsh indep/cache.tcl check CORNER CELL=LIB...        PASS/FAIL line: every cell cached under its current key
set root [file normalize [file dirname [info script]]/..]
source $root/flow/gzcache.tcl
namespace eval icache {
    variable scripts {indep/indep.tcl indep/lib.tcl indep/deck.tcl indep/sim.tcl indep/seqsim.tcl flow/libread.tcl tech/template.tcl}
}
proc icache::die {m} { puts stderr "indep cache: $m"; exit 2 }
proc icache::deps {cell lib} {
    global root
    set f [list build/cells/$cell/pex.spice $lib]
    foreach e {tt seq when} { if {[file exists $root/cells/$cell/$cell.$e]} { lappend f cells/$cell/$cell.$e } }
    return [concat $f $icache::scripts]
}
proc icache::key {corner cell lib} {
    global root
    # the Liberty by its content, wherever it lies (build/lib or lib)
    gzc::key [list "corner $corner" "cell $cell"] [lmap f [deps $cell $lib] {
        list [expr {$f eq $lib ? "liberty" : $f}] [expr {[file pathtype $f] eq "absolute" ? $f : "$root/$f"}] }]
}
proc icache::dir {} {
    global root
    if {[info exists ::env(DOTAPER_INDEP_CACHE)]} { return $::env(DOTAPER_INDEP_CACHE) }
    return $root/indep/cache
}
proc icache::load {corner} { gzc::load [dir]/$corner.meas.gz }
proc icache::pairs {l} {
    set out {}
    foreach p $l { if {![regexp {^([^=]+)=(.+)$} $p -> c f]} { icache::die "'$p' is not CELL=LIB" }; lappend out $c $f }
    return $out
}
set cmd [lindex $argv 0]
switch -- $cmd {
    key {
        lassign [lrange $argv 1 end] corner cell lib
        if {$lib eq ""} { icache::die "usage: cache.tcl key CORNER CELL LIB" }
        if {[catch {icache::key $corner $cell $lib} k]} { icache::die "$cell: $k" }
        puts $k
    }
    get {
        lassign [lrange $argv 1 end] corner cell lib out
        if {$out eq ""} { icache::die "usage: cache.tcl get CORNER CELL LIB OUT.meas" }
        set c [icache::load $corner]
        if {![dict exists $c $cell]} { exit 1 }
        if {[catch {icache::key $corner $cell $lib} k] || [dict get $c $cell key] ne $k} { exit 1 }
        file mkdir [file dirname $out]
        set fd [open $out.tmp w]; puts -nonewline $fd [dict get $c $cell meas]; close $fd
        file rename -force $out.tmp $out
        puts "indep $cell $corner: from indep/cache (key [string range $k 0 11])"
    }
    put {
        lassign [lrange $argv 1 2] corner out
        set pl [icache::pairs [lrange $argv 3 end]]
        if {$out eq "" || ![llength $pl]} { icache::die "usage: cache.tcl put CORNER OUT.gz CELL=LIB..." }
        set c {}
        foreach {cell lib} $pl {
            set f $root/build/indep/$corner/$cell.meas
            if {![file readable $f]} { icache::die "no $f (make indep first)" }
            foreach d [icache::deps $cell $lib] {
                set p [expr {[file pathtype $d] eq "absolute" ? $d : "$root/$d"}]
                if {[file mtime $p] > [file mtime $f]} { icache::die "$f is older than $d (make indep first)" }
            }
            set fd [open $f]; set m [read $fd]; close $fd
            dict set c $cell [dict create key [icache::key $corner $cell $lib] meas $m]
        }
        gzc::store $out $c
    }
    check {
        set corner [lindex $argv 1]
        set pl [icache::pairs [lrange $argv 2 end]]
        set c [icache::load $corner]
        set bad {}
        foreach {cell lib} $pl {
            if {![dict exists $c $cell]} { lappend bad "$cell not cached"; continue }
            if {[catch {icache::key $corner $cell $lib} k]} { lappend bad "$cell: $k"; continue }
            if {[dict get $c $cell key] ne $k} { lappend bad "$cell stale (its netlist, Liberty or the bench changed since)" }
        }
        if {[llength $bad]} { puts "FAIL indep cache $corner: [llength $bad] of [expr {[llength $pl]/2}] cells: [join [lrange $bad 0 4] {; }] (make indep indep-update)"; exit 1 }
        puts "PASS indep cache $corner: all [expr {[llength $pl]/2}] cells cached under the key of their netlist, Liberty and the bench"
    }
    default { icache::die "usage: cache.tcl key|get|put|check ..." }
}
