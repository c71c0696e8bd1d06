# The key and the file of a committed result cache (char/cache.tcl: characterisation data;
# indep/cache.tcl: the independent bench's measurements). Sourced by both.
#   gzc::key HEAD FILES   the sha256 of the lines HEAD followed by "LABEL SHA256" of each {LABEL PATH}
#   gzc::load F           the dict a cache file holds ({} when there is none)
#   gzc::store F DICT     write it (gzip -9, via a temporary file)
namespace eval gzc {}
proc gzc::key {head files} {
    set parts $head
    foreach lp $files {
        lassign $lp label path
        if {![file readable $path]} { error "no $label" }
        lappend parts "$label [lindex [exec sha256sum $path] 0]"
    }
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cachekey.[pid]]
    set fd [open $tmp w]; puts -nonewline $fd [join $parts \n]; close $fd
    set k [lindex [exec sha256sum $tmp] 0]
    file delete $tmp
    return $k
}
proc gzc::load {f} {
    if {![file exists $f]} { return {} }
    set fd [open $f rb]; set z [read $fd]; close $fd
    return [encoding convertfrom utf-8 [zlib gunzip $z]]
}
proc gzc::store {f d} {
    file mkdir [file dirname $f]
    set fd [open $f.tmp wb]; puts -nonewline $fd [zlib gzip [encoding convertto utf-8 $d] -level 9]; close $fd
    file rename -force $f.tmp $f
}
