# Timing of the routed block with OpenROAD's OpenSTA at the sign-off spec's corners (issue 49:
# spec/signoff.tsv through flow/signoff.tcl: every corner of the spec with a Liberty in lib/, each
# with RC extracted from the routed layout by OpenRCX with the kit's rule set paired with it;
# derates, clock uncertainty, limits, I/O delays, input transition and output load of the spec).
# Writes the constraints as OpenSTA holds them (OUT/block.sdc, write_sdc) and what else it used
# (OUT/signoff.rec: ports, corners with Liberty and RC rules, the corners signed off), which
# tests/signoff.sh compares with the spec. env: OUT.
# Fails if a Liberty file is missing, does not load, or lacks a cell the block uses, or a slack the
# spec signs off (setup at check.setup, hold at check.hold corners) is negative.
set out $env(OUT)
source [file dirname [file normalize [info script]]]/../signoff.tcl
so::load
set facts [open $out/sta.facts w]
proc fact {k v} { global facts; puts $facts "$k=$v"; flush $facts; puts "FACT $k=$v" }
# per corner: the core library and the level shifters' library (char/ls.mk; VDD / VDDL / T of
# the shifters' Liberty match the core corner: typ 3.3 V / 1.2 V 25 C, slow 3.0 V / 1.08 V 125 C,
# fast 3.6 V / 1.32 V -40 C); corners of the spec without a core Liberty are not timed (named)
set libs {}
foreach c [so::corners] {
    set core [so::liberty $c lib]
    if {$core eq ""} { fact corner_$c "not timed: no [so::get corner.$c.liberty].lib in lib/"; continue }
    dict set libs $c [concat [list $core] [glob -nocomplain lib/dotaper_ls_hv_${c}_*.lib]]
}
read_db $out/block.odb
set ok 1
define_corners {*}[dict keys $libs]
dict for {c fs} $libs {
    foreach f $fs {
        if {![file exists $f]} { fact sta_$c "FAIL: $f missing"; set ok 0; continue }
        if {[catch {read_liberty -corner $c $f} err]} { fact sta_$c "FAIL: $f does not load: $err"; set ok 0; continue }
    }
}
if {!$ok} { close $facts; exit 1 }
# every used master except physical-only cells needs a Liberty cell in each corner
set missing {}
foreach inst [[ord::get_db_block] getInsts] {
    set m [[$inst getMaster] getName]
    if {[regexp {_(tap|fill|decap)_hv} $m]} continue
    dict for {c fs} $libs {
        set lc {}
        foreach f $fs { lappend lc {*}[get_lib_cells -quiet [file rootname [file tail $f]]/$m] }
        if {![llength $lc]} { lappend missing "$m ($c)" }
    }
}
set missing [lsort -unique $missing]
fact liberty_missing_cells [expr {[llength $missing] ? [join $missing ,] : "none"}]
source $env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
# RC per corner: OpenRCX with the kit's rule set paired with the corner (corner.<c>.rc), one SPEF each
set rcs {}
foreach c [dict keys $libs] {
    set rules [so::rules $c]
    if {![file readable $rules]} { fact sta_$c "FAIL: no RC rule set $rules"; close $facts; exit 1 }
    extract_parasitics -ext_model_file $rules
    write_spef $out/block_$c.spef
    lappend rcs $c [lindex [dict get $libs $c] 0] $rules
}
foreach c [dict keys $libs] { read_spef -corner $c $out/block_$c.spef }
# combinational block: a virtual clock of period PERIOD_NS bounds every input-to-output path; hold:
# outputs must not change before the hold requirement (min-path slack); I/O delays, transitions,
# loads, derates, uncertainty and limits from the spec. 30 ns (33 MHz): with the spec's I/O delays
# (20 % of the period at each end) and late derate the slow path through the delay cells (16.4 ns
# derated) needs at least 27.5 ns; before the spec was applied (issue 49) it was 20 ns with I/O delays 0
set period 30.0
fact period_ns $period
create_clock -name vclk -period $period
so::apply vclk
write_sdc -no_timestamp $out/block.sdc
set setup [lmap c [so::get check.setup] { expr {[dict exists $libs $c] ? $c : [continue]} }]
set hold [lmap c [so::get check.hold] { expr {[dict exists $libs $c] ? $c : [continue]} }]
so::record $out/signoff.rec $rcs $setup $hold
set neg 0
foreach c [dict keys $libs] {
    report_checks -corner $c -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 > $out/sta_$c.rpt
    report_checks -corner $c -path_delay min -digits 3 >> $out/sta_$c.rpt
    # numbers as OpenSTA reports them (ns): first path is max, second min
    set f [open $out/sta_$c.rpt]; set r [read $f]; close $f
    set sl [regexp -all -inline -line {^\s*(-?[0-9.]+)\s+slack} $r]
    set ar [regexp -all -inline -line {^\s*([0-9.]+)\s+data arrival time} $r]
    if {[llength $sl] != 4 || [llength $ar] != 4} { puts "STA FAIL: cannot read $out/sta_$c.rpt"; exit 1 }
    fact path_max_$c [lindex $ar 1]
    fact slack_max_$c [lindex $sl 1]
    fact path_min_$c [lindex $ar 3]
    fact slack_min_$c [lindex $sl 3]
    if {($c in $setup && [lindex $sl 1] < 0) || ($c in $hold && [lindex $sl 3] < 0)} { set neg 1 }
}
close $facts
if {[llength $missing]} { puts "STA FAIL: Liberty lacks [llength $missing] used cells: [join $missing { }]"; exit 1 }
if {$neg} { puts "STA FAIL: negative slack"; exit 1 }
puts "STA done"
