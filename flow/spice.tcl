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
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir/.spiceinit
    # one thread per ngspice: it ignores OMP_NUM_THREADS, and two 2-thread runs on a
    # 2-core machine spin-wait ~100x slower (measured: 3 min instead of 1 s)
    set fd [open $dir/.spiceinit a]; puts $fd "set num_threads=1"; close $fd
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
