# Shared ngspice helpers (Tcl): corner header, run a deck, read .meas results.
source [file dirname [info script]]/../tech/template.tcl
namespace eval spice {}
proc spice::corner {name} {
    if {![dict exists $::tpl::corners $name]} { error "unknown corner '$name' (known: [dict keys $::tpl::corners])" }
    return [dict get $::tpl::corners $name]
}
proc spice::header {corner} {
    lassign [spice::corner $corner] lib vdd temp
    return ".lib cornerMOShv.lib $lib\n.temp $temp\n.option noinit\n"
}
# subckt pin list of CELL in netlist FILE
proc spice::pins {file cell} {
    set f [open $file]; set t [read $f]; close $f
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $t -> p]} { error "no subckt $cell in $file" }
    return [string trim $p]
}
# run deck in dir (with the kit's .spiceinit), return dict of meas name -> value
proc spice::run {dir deck} {
    # one thread per ngspice: it ignores OMP_NUM_THREADS, and two 2-thread runs on a
    # 2-core machine spin-wait ~100x slower (measured: 3 min instead of 1 s).
    # Written to a private file and renamed: two runs sharing DIR (make -j) must never see a
    # half-written .spiceinit (seen: "library file cornerMOShv.lib not found" in picker fits)
    set f [open $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]; set init [read $f]; close $f
    set tmp $dir/.spiceinit.[pid]
    set fd [open $tmp w]; puts -nonewline $fd $init; puts $fd "set num_threads=1"; close $fd
    file rename -force $tmp $dir/.spiceinit
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]; cd $dir
    set rc [catch {exec ngspice -b $deck >& [file rootname $deck].log} err]
    cd $here
    set f [open $dir/[file rootname $deck].log]; set log [read $f]; close $f
    set res {}
    foreach {- k v} [regexp -all -inline -line {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)} $log] { dict set res $k $v }
    return $res
}
