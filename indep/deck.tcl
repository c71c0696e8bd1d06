# indep/deck.tcl: the independent bench's own ngspice deck writer, stimulus and runner.
# A deck is built from "copies": each copy is one independent instance of the cell with its
# own supply sources (so its supply energy is its own), its own input sources and loads.
# All copies of a cell and corner go into one deck, run by one ngspice process:
#   .control: op (DC copies: leakage and logic levels, printed), then tran (.meas lines).
namespace eval ind {
    # one transient for every copy; the step control is ngspice's own (reltol below)
    variable reltol 1e-4
    # DC current resolution of the leakage operating point (A)
    variable abstol_dc 1e-15
    # largest transient step (ns) of the arc circuits of combinational cells
    variable tstep_comb 0.1
    # truncation-error factor of the step control (ngspice default 7): 1 resolves the supply
    # charge of an edge to some 1e-4 of its gross value (energies near zero: fall_power)
    variable trtol 1
}
# 20-80 % input slew -> 0-100 % ramp of an ideal linear edge
proc ind::ramp {slew} { expr {$slew/0.6} }
# PWL text of a source of swing V: init 0/1, events list {t50 value slew} (ns); edges whose
# ramps overlap (short pulses) become a triangle whose 50 % crossings stay at their t50.
proc ind::pwl {V init events} {
    set pts [list [list 0.0 [expr {$init*$V}]]]
    set cur $init
    foreach ev [lsort -real -index 0 $events] {
        lassign $ev t v s
        if {$v == $cur} continue
        set r [ramp $s]
        set a [expr {$t - $r/2.0}]; set b [expr {$t + $r/2.0}]
        set v0 [expr {$cur*$V}]; set v1 [expr {$v*$V}]
        lassign [lindex $pts end] tl vl
        if {$a > $tl + 1e-6} {
            lappend pts [list $a $v0] [list $b $v1]
        } else {
            # previous ramp (pa,pv) -> (tl,vl) cut by this one: intersection of the two lines
            lassign [lindex $pts end-1] pa pv
            set m1 [expr {($vl - $pv)/($tl - $pa)}]
            set m2 [expr {($v1 - $v0)/($b - $a)}]
            # line 1: pv + m1 (t - pa); line 2: v0 + m2 (t - a)
            set ts [expr {($v0 - $pv + $m1*$pa - $m2*$a)/($m1 - $m2)}]
            set vs [expr {$pv + $m1*($ts - $pa)}]
            set pts [lreplace $pts end end [list $ts $vs]]
            lappend pts [list $b $v1]
        }
        set cur $v
    }
    set o {}
    foreach p $pts { lappend o [format %.5fn [lindex $p 0]] [format %.6g [lindex $p 1]] }
    return "PWL([join $o { }])"
}
# instance line: pins in subckt order, mapped through dict MAP
proc ind::inst {name cell map} {
    set p {}
    foreach q [subpins $cell] {
        if {![dict exists $map $q]} { error "no node for pin $q of $cell" }
        lappend p [dict get $map $q]
    }
    return "X$name $p $cell\n"
}
# run DECK text in DIR (own .spiceinit with one thread); returns {results cpu_seconds log}
proc ind::run {dir tag deck} {
    file mkdir $dir
    set f [open $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]; set init [read $f]; close $f
    writef $dir/.spiceinit "$init\nset num_threads=1\n"
    writef $dir/$tag.sp $deck
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]; cd $dir
    set rc [catch {exec sh -c "ngspice -b $tag.sp > $tag.log 2>&1; times" 2>@1} tout]
    cd $here
    set cpu 0.0
    set tl [split [string trim $tout] \n]
    if {[regexp {(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s} [lindex $tl end] -> um us sm ss]} {
        set cpu [expr {$um*60 + $us + $sm*60 + $ss}]
    }
    set log [readf $dir/$tag.log]
    set res {}
    foreach {- k v} [regexp -all -inline -line {^\s*([a-z_0-9()]+)\s*=\s*([-+0-9.eE]+)} $log] {
        if {![dict exists $res $k]} { dict set res $k $v }
    }
    return [list $res $cpu $log]
}
