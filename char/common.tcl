# Dotaper characterization: shared helpers (cell kinds, truth tables, arcs,
# functions, grids, file names). Sourced by every script in char/ and verilog/.
source [file dirname [info script]]/../flow/spice.tcl
namespace eval char {
    variable root [file normalize [file dirname [info script]]/..]
    variable libname dotaper_hv
    # input slew axis (20-80 %, ns): the same for every cell and corner
    variable slews {0.02 0.06 0.15 0.35 0.7 1.3 2.4}
    # output load axis (pF) of a drive-1 cell; a drive-N cell uses N times these
    variable loads1 {0.001 0.008 0.02 0.04 0.07 0.11 0.16}
    # datasheet / check operating points
    variable ds_slew 0.15
    # code-map point of the state-dependent (programmable delay) cells: Verilog delays,
    # char/codemap.tcl (on the load axis of a drive-1 cell)
    variable cm_load 0.008
}
source [file dirname [info script]]/seq.tcl
proc char::die {msg} { puts stderr "char: $msg"; exit 2 }
proc char::readfile {f} {
    if {![file readable $f]} { error "cannot read $f" }
    set fd [open $f]; set t [read $fd]; close $fd; return $t
}
proc char::writefile {f t} {
    file mkdir [file dirname $f]
    set fd [open $f.tmp w]; puts -nonewline $fd $t; close $fd; file rename -force $f.tmp $f
}
# kind of a cell: logic (has .tt), seq (has .seq, char/seq.tcl), tap, fill, decap, antenna (names as in the Makefile)
proc char::kind {cell} {
    variable root
    if {[file exists $root/cells/$cell/$cell.tt]} { return logic }
    if {[file exists $root/cells/$cell/$cell.seq]} { return seq }
    if {[string match *_tap_hv $cell]} { return tap }
    if {[string match *fill_hv_* $cell]} { return fill }
    if {[string match *decap_hv_* $cell]} { return decap }
    if {[string match *_antenna_hv $cell]} { return antenna }
    error "cell $cell: no truth table and not a tap/fill/decap/antenna name"
}
# (the level shifters, two supplies, have their own bench and Liberty: char/lslib.tcl)
proc char::cells {} {
    variable root
    lsort [lsearch -all -inline -not -regexp [lmap d [glob -nocomplain -type d $root/cells/*] { file tail $d }] {^dotaper_ls(up|dn)_}]
}
# footprint family: dotaper_inv_hv_4 -> inv, dotaper_tiehi_hv -> tiehi
proc char::footprint {cell} {
    set n [regsub {^dotaper_} $cell {}]
    regsub {_hv(_[0-9]+)?$} $n {} n
    return $n
}
# drive strength: trailing _N (1 if none); in the delay family (dly...) the trailing
# number counts stages and every cell drives like x1
proc char::drive {cell} {
    if {[string match dly* [footprint $cell]]} { return 1 }
    if {[regexp {_([0-9]+)$} $cell -> n]} { return $n }
    return 1
}
proc char::loads {cell} {
    variable loads1
    set d [drive $cell]
    lmap c $loads1 { expr {double($c)*$d} }
}
# truth table: dict ins {..} outs {..} rows {{invec outvec} ...}; rows complete, 0/1 only
proc char::tt {cell} {
    variable root
    set f $root/cells/$cell/$cell.tt
    set lines [lmap l [split [string trim [readfile $f]] \n] { string trim $l }]
    set lines [lsearch -all -inline -not -exact $lines {}]
    set h [lindex $lines 0]
    if {[string first : $h] >= 0} {
        lassign [split $h :] ins outs
        set ins [string trim $ins]; set outs [string trim $outs]
    } else { set ins {}; set outs [string trim $h] }
    if {![llength $outs]} { error "$f: no output in header '$h'" }
    set rows {}
    foreach l [lrange $lines 1 end] {
        if {[llength $ins]} { lassign [split $l :] a b } else { set a {}; set b $l }
        set a [string trim $a]; set b [string trim $b]
        if {[llength $a] != [llength $ins] || [llength $b] != [llength $outs]} { error "$f: bad row '$l'" }
        foreach v [concat $a $b] { if {$v ni {0 1}} { error "$f: value '$v' is not 0/1 in row '$l'" } }
        lappend rows [list $a $b]
    }
    if {[llength $rows] != (1 << [llength $ins])} { error "$f: [llength $rows] rows, expected [expr {1 << [llength $ins]}] (complete table)" }
    set d [dict create ins $ins outs $outs rows $rows]
    # state-dependent arcs: cells/<cell>/<cell>.when names the select pins whose state
    # splits every arc from the other pins into one arc per state (Liberty when, Verilog if)
    set wf $root/cells/$cell/$cell.when
    if {[file exists $wf]} {
        set wp [string trim [readfile $wf]]
        foreach p $wp { if {$p ni $ins} { error "$wf: '$p' is not an input of $cell" } }
        dict set d when $wp
    }
    return $d
}
# output vector for an input vector
proc char::eval_tt {tt vec} {
    foreach r [dict get $tt rows] { if {[lindex $r 0] eq $vec} { return [lindex $r 1] } }
    error "no row for $vec"
}
# arcs from the truth table. For each input pin and output: the side vectors (other
# inputs) for which toggling the pin toggles the output, each with its sense
# (pos: output follows the input, neg: output is the inverse). Returns a list of
# dicts {in out sense vectors} with sense positive_unate/negative_unate/non_unate and
# vectors {{full-input-vector-with-pin=0 pos|neg} ...}.
proc char::arcs {tt} {
    set ins [dict get $tt ins]; set outs [dict get $tt outs]
    set arcs {}
    foreach out $outs {
        set oi [lsearch -exact $outs $out]
        set pi 0
        foreach p $ins {
            set vecs {}; set senses {}
            foreach r [dict get $tt rows] {
                set v [lindex $r 0]
                if {[lindex $v $pi] != 0} continue
                set v1 [lreplace $v $pi $pi 1]
                set o0 [lindex [eval_tt $tt $v] $oi]; set o1 [lindex [eval_tt $tt $v1] $oi]
                if {$o0 == $o1} continue
                set s [expr {$o1 ? "pos" : "neg"}]
                lappend vecs [list $v $s]; lappend senses $s
            }
            if {[llength $vecs] && [dict exists $tt when] && $p ni [dict get $tt when]} {
                # one arc per state of the when pins (a list of {pin value}), in code order
                set groups {}
                foreach vs $vecs {
                    set st [lmap q [dict get $tt when] { list $q [lindex $vs 0 [lsearch -exact $ins $q]] }]
                    dict lappend groups $st $vs
                }
                foreach st [lsort [dict keys $groups]] {
                    set gv [dict get $groups $st]
                    set su [lsort -unique [lmap v $gv { lindex $v 1 }]]
                    set sense [expr {$su eq "pos" ? "positive_unate" : ($su eq "neg" ? "negative_unate" : "non_unate")}]
                    lappend arcs [dict create in $p out $out sense $sense vectors $gv when $st]
                }
            } elseif {[llength $vecs]} {
                set su [lsort -unique $senses]
                set sense [expr {$su eq "pos" ? "positive_unate" : ($su eq "neg" ? "negative_unate" : "non_unate")}]
                lappend arcs [dict create in $p out $out sense $sense vectors $vecs]
            }
            incr pi
        }
    }
    return $arcs
}
# sum-of-products of one output, minimised (prime implicants, essential first, then
# greedy). Returns a list of cubes; a cube is a list of {pin value} pairs; {} = const.
proc char::sop {tt out} {
    set ins [dict get $tt ins]; set n [llength $ins]
    set oi [lsearch -exact [dict get $tt outs] $out]
    set on {}
    foreach r [dict get $tt rows] { if {[lindex $r 1 $oi]} { lappend on [join [lindex $r 0] {}] } }
    if {![llength $on]} { return 0 }
    if {[llength $on] == (1 << $n)} { return 1 }
    # Quine-McCluskey on strings of 0/1/-
    set cur [lsort -unique $on]; set primes {}
    while {[llength $cur]} {
        set next {}; set used {}
        foreach a $cur {
            foreach b $cur {
                if {$a >= $b} continue
                set d 0; set pos -1
                for {set i 0} {$i < $n} {incr i} {
                    if {[string index $a $i] ne [string index $b $i]} { incr d; set pos $i }
                }
                if {$d == 1 && [string index $a $pos] ne "-" && [string index $b $pos] ne "-"} {
                    lappend next [string replace $a $pos $pos -]; dict set used $a 1; dict set used $b 1
                }
            }
        }
        foreach a $cur { if {![dict exists $used $a]} { lappend primes $a } }
        set cur [lsort -unique $next]
    }
    set primes [lsort -unique $primes]
    set chosen {}; set left $on
    foreach m $on {
        # (if, not expr: expr would turn a cube such as "00" into the number 0)
        set c [lmap p $primes { if {[covers $p $m]} { set p } else continue }]
        if {[llength $c] == 1 && [lindex $c 0] ni $chosen} { lappend chosen [lindex $c 0] }
    }
    set left [lmap m $on { set hit 0; foreach p $chosen { if {[covers $p $m]} { set hit 1 } }; if {$hit} continue; set m }]
    while {[llength $left]} {
        set best ""; set bn 0
        foreach p $primes {
            set k 0; foreach m $left { if {[covers $p $m]} { incr k } }
            if {$k > $bn} { set bn $k; set best $p }
        }
        lappend chosen $best
        set left [lmap m $left { if {[covers $best $m]} continue; set m }]
    }
    set cubes {}
    foreach p [lsort $chosen] {
        set cube {}
        for {set i 0} {$i < $n} {incr i} {
            set ch [string index $p $i]
            if {$ch ne "-"} { lappend cube [list [lindex $ins $i] $ch] }
        }
        lappend cubes $cube
    }
    return $cubes
}
# condition of a state-dependent arc ({{pin value} ...}): liberty "!S1&S0", verilog "!S1 && S0"
proc char::cond {st style} {
    set l [lmap pv $st { lassign $pv p v; expr {$v ? $p : "!$p"} }]
    join $l [expr {$style eq "verilog" ? " && " : "&"}]
}
proc char::covers {p m} { string match [string map {- ?} $p] $m }
# function string: style liberty (! & |) or verilog (~ & |)
proc char::func {tt out style} {
    set s [sop $tt $out]
    if {$s eq "0" || $s eq "1"} { return [expr {$style eq "verilog" ? "1'b$s" : $s}] }
    set not [expr {$style eq "verilog" ? "~" : "!"}]
    set terms {}
    foreach cube $s {
        set lits [lmap pv $cube { lassign $pv p v; expr {$v ? $p : "$not$p"} }]
        set t [join $lits &]
        if {[llength $s] > 1 && [llength $lits] > 1} { set t "($t)" }
        lappend terms $t
    }
    if {[llength $terms] == 1 && [llength [lindex $s 0]] == 1} { return [lindex $terms 0] }
    return "([join $terms |])"
}
# Liberty file name of a corner, the kit's way: <lib>_<corner>_<V>p<VV>V_<T|mT>C
proc char::libbase {corner} {
    variable libname
    lassign [spice::corner $corner] lib vdd temp
    set v [format %.2f $vdd]; set v [string map {. p} $v]
    set t [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return ${libname}_${corner}_${v}V_${t}C
}
# cell area and size from its LEF (build/cells/<cell>/cell.lef)
proc char::size {cell} {
    variable root
    set t [readfile $root/build/cells/$cell/cell.lef]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { error "no SIZE in LEF of $cell" }
    return [list $w $h]
}
proc char::pex {cell} {
    variable root
    return $root/build/cells/$cell/pex.spice
}

# Parallel-device reduction of an extracted netlist for the table benches: devices with
# the same model, gate, bulk, drain/source pair (either orientation), w and l become one
# device with m = count and the mean of their ad/as/pd/ps (the kit's PSP subcircuits pass
# m as mult, which scales currents, charges and junction area/perimeter terms linearly,
# so the sum is kept). Capacitors are kept as they are. Returns {text ndev_in ndev_out}.
# The 10 % check (char/resim.tcl) simulates the unreduced netlist.
proc char::reduce {pex cell} {
    set t [readfile $pex]
    set out {}; set groups {}; set order {}; set nin 0
    foreach line [split $t \n] {
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s+(.*)$} $line -> d g s b model params]} {
            lappend out $line; continue
        }
        incr nin
        set p {}
        foreach kv $params {
            if {![regexp {^([a-z]+)=(\S+)$} $kv -> k v]} { error "reduce: cannot read '$kv' in $pex" }
            dict set p $k $v
        }
        foreach k {ad as pd ps} { if {![dict exists $p $k]} { error "reduce: no $k on a device in $pex" } }
        set m [expr {[dict exists $p m] ? [dict get $p m] : 1}]
        if {[string compare $d $s] > 0} {
            lassign [list $s $d] d s
            lassign [list [dict get $p as] [dict get $p ad] [dict get $p ps] [dict get $p pd]] ad as pd ps
            dict set p ad $ad; dict set p as $as; dict set p pd $pd; dict set p ps $ps
        }
        set rest [lsort [lmap {k v} $p { expr {$k in {ad as pd ps m} ? [continue] : "$k=$v"} }]]
        set key [list $model $d $g $s $b $rest]
        if {![dict exists $groups $key]} { lappend order $key; dict set groups $key {n 0 ad 0 as 0 pd 0 ps 0} }
        set gr [dict get $groups $key]
        dict set gr n [expr {[dict get $gr n] + $m}]
        foreach k {ad as pd ps} { dict set gr $k [expr {[dict get $gr $k] + $m*[si [dict get $p $k]]}] }
        dict set groups $key $gr
    }
    set dev {}; set i 0
    foreach key $order {
        lassign $key model d g s b rest
        set gr [dict get $groups $key]; set n [dict get $gr n]
        set pp [lmap k {ad as pd ps} { format "%s=%.6g" $k [expr {[dict get $gr $k]/$n}] }]
        lappend dev "XR$i $d $g $s $b $model [join $pp { }] [join $rest { }] m=$n"
        incr i
    }
    set text {}
    foreach line $out {
        lappend text $line
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { lappend text {*}$dev }
    }
    return [list [join $text \n] $nin [llength $dev]]
}
# SPICE number with SI suffix -> float
proc char::si {v} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[afpnumkg])?$} $v -> n u]} { error "bad number '$v'" }
    set f [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} [string tolower $u]]
    return [expr {$n*$f}]
}
# engineering format helpers
proc char::g {x} { format %.6g $x }

# command line: tclsh char/common.tcl libbase CORNER | cells KIND...
if {[info exists argv0] && [file tail $argv0] eq "common.tcl"} {
    switch -- [lindex $argv 0] {
        libbase { if {[catch {puts [char::libbase [lindex $argv 1]]} e]} { char::die $e } }
        default { char::die "usage: common.tcl libbase CORNER" }
    }
}
