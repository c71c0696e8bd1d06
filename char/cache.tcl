# Characterisation data of every corner (typ, slow, fast), kept in char/cache/<corner>.dat.gz
# (committed by `make char-update`) and keyed by the sha256 of everything a cell's bench data
# depends on: the cell's extracted netlist (build/cells/<cell>/pex.spice), its truth table /
# sequence / state files, the bench scripts and the template (corners, slews, loads).
# A cell whose key matches takes its data from the cache; any other is characterised with
# ngspice (char/char.mk). Until issue 40 the typ corner was not cached and CI characterised it in
# full (about half of a 2-core CI's time); now CI re-runs the bench at typ for a sample of cells
# (CHAR_REPRO of char/char.mk: a small and a two-input combinational cell and a latch) and
# compares the data byte for byte with the cache entry, which shows on every run that the bench
# reproduces its committed data.
#   tclsh char/cache.tcl key CORNER CELL             print the key
#   tclsh char/cache.tcl get CORNER CELL OUT.dat     exit 0 and write OUT.dat on a hit, exit 1 on a miss
#   tclsh char/cache.tcl put CORNER OUT.gz CELL...   write the cache of CORNER from build/char/CORNER/*.dat
#   tclsh char/cache.tcl check CORNER CELL...        PASS/FAIL per cell: cached under the current key
#   tclsh char/cache.tcl deps CELL                   the files of the key (for make)
set root [file normalize [file dirname [info script]]/..]
source $root/flow/gzcache.tcl
namespace eval cache {
    # the bench scripts of every cell; a sequential cell's (a .seq file) also seqscripts: a
    # combinational cell's data does not depend on them (char/bench.tcl sources char/seqbench.tcl
    # but calls it only for a cell of kind seq), so a change there re-runs only the sequential cells
    variable scripts {char/bench.tcl char/common.tcl flow/spice.tcl tech/template.tcl}
    variable seqscripts {char/seqbench.tcl char/seq.tcl}
    variable corners {typ slow fast}
}
proc cache::die {msg} { puts stderr "cache: $msg"; exit 2 }
proc cache::deps {cell} {
    global root
    set f [list build/cells/$cell/pex.spice]
    foreach e {tt seq when} { if {[file exists $root/cells/$cell/$cell.$e]} { lappend f cells/$cell/$cell.$e } }
    set s $cache::scripts
    if {[file exists $root/cells/$cell/$cell.seq]} { set s [concat $s $cache::seqscripts] }
    return [concat $f $s]
}
proc cache::key {corner cell} {
    global root
    gzc::key [list "corner $corner" "cell $cell"] [lmap f [deps $cell] { list $f $root/$f }]
}
# the cache folder: char/cache, or $DOTAPER_CHAR_CACHE (damage tests)
proc cache::dir {} {
    global root
    if {[info exists ::env(DOTAPER_CHAR_CACHE)]} { return $::env(DOTAPER_CHAR_CACHE) }
    return $root/char/cache
}
proc cache::load {corner} { gzc::load [dir]/$corner.dat.gz }
set cmd [lindex $argv 0]
switch -- $cmd {
    key {
        lassign [lrange $argv 1 end] corner cell
        if {$cell eq ""} { cache::die "usage: cache.tcl key CORNER CELL" }
        if {[catch {cache::key $corner $cell} k]} { cache::die "$cell: $k" }
        puts $k
    }
    deps {
        set cell [lindex $argv 1]
        if {$cell eq ""} { cache::die "usage: cache.tcl deps CELL" }
        puts [cache::deps $cell]
    }
    get {
        lassign [lrange $argv 1 end] corner cell out
        if {$out eq ""} { cache::die "usage: cache.tcl get CORNER CELL OUT.dat" }
        if {$corner ni $cache::corners} { exit 1 }
        set c [cache::load $corner]
        if {![dict exists $c $cell]} { exit 1 }
        if {[catch {cache::key $corner $cell} k]} { exit 1 }
        if {[dict get $c $cell key] ne $k} { exit 1 }
        file mkdir [file dirname $out]
        set fd [open $out.tmp w]; puts -nonewline $fd [dict get $c $cell dat]; close $fd
        file rename -force $out.tmp $out
        puts "char $cell $corner: from char/cache (key [string range $k 0 11])"
    }
    put {
        lassign [lrange $argv 1 3] corner out
        set cells [lrange $argv 3 end]
        if {$out eq "" || ![llength $cells]} { cache::die "usage: cache.tcl put CORNER OUT.gz CELL..." }
        if {$corner ni $cache::corners} { cache::die "corner '$corner' is not cached (cached: $cache::corners)" }
        set c {}
        foreach cell [lsort $cells] {
            set f $root/build/char/$corner/$cell.dat
            if {![file readable $f]} { cache::die "no $f (make char first)" }
            # the key of the inputs the data was made from: make rebuilds the .dat when any changes
            foreach d [cache::deps $cell] {
                if {[file mtime $root/$d] > [file mtime $f]} { cache::die "$f is older than $d (make char first)" }
            }
            set fd [open $f]; set dat [read $fd]; close $fd
            dict set c $cell [dict create key [cache::key $corner $cell] dat $dat]
        }
        gzc::store $out $c
    }
    check {
        set corner [lindex $argv 1]
        set cells [lrange $argv 2 end]
        if {$corner ni $cache::corners} { cache::die "corner '$corner' is not cached" }
        set c [cache::load $corner]
        set bad 0
        foreach cell $cells {
            if {![dict exists $c $cell]} { puts "FAIL char cache $corner $cell: not in [cache::dir]/$corner.dat.gz (make char char-update)"; incr bad; continue }
            if {[catch {cache::key $corner $cell} k]} { puts "FAIL char cache $corner $cell: $k"; incr bad; continue }
            if {[dict get $c $cell key] ne $k} { puts "FAIL char cache $corner $cell: stale, its netlist or bench changed since it was characterised (make char char-update)"; incr bad; continue }
        }
        set n [llength $cells]
        if {!$bad} { puts "PASS char cache $corner: all $n cells cached under the key of their current netlist and bench" }
        exit [expr {$bad ? 1 : 0}]
    }
    default { cache::die "usage: cache.tcl key|get|put|check|deps ..." }
}
