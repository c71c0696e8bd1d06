# Dotaper: measures the brief's figures (spec/brief.tsv, kind figure) from what this CI run
# built and judged, and writes each with flow/figure.tcl (build/figures/<id>.tsv).
#   tclsh flow/figures.tcl [-results build/results.txt] [ID...]
# Every figure is dropped before it is measured, so a run that cannot measure it leaves none
# ("not built" in the unmet list). Prints one line per figure: "figure ID = VALUE (where)" or
# "figure ID: not measured (why)". A producer that breaks (a defect, not a missing input)
# prints "FAIL figure ID: ..." (counted by tests/run.sh) and the script exits 1.
# Sources, per figure (nothing here judges a figure: flow/unmet.tcl compares it with the brief):
#   fo4.inv_hv_1.typ_ps          flow/fo4.tcl on build/cells/dotaper_inv_hv_1/pex.spice, typ, mean of both edges
#   buf.pair_speedup_min_pct     the "buffer pair" lines of char/family.tcl in results.txt, least 1 - t2N/tN
#   dly.cin_max_ff               OpenSTA: largest input pin capacitance of the delay cells, every corner
#   picker.*                     build/verify/<case>_<corner>.log of every case of tests/cases/picker
#   study.equal_delay_max_pct    build/study/table_<corner>.txt against the reference of study/variants.tcl
#   kitcopy.max_coverage         build/xor/xor.ok.log (flow/kitxor.py): largest C measured, or its bound
#   resim.delay_error_max_pct    the "resim" lines of char/resim.tcl in results.txt
#   leakage.negative_count       every Liberty (flow/libread.tcl): cell_leakage_power and leakage_power values < 0
#   seq.*                        OpenSTA on the typ Liberty (area, CLK capacitance, report_dcalc CLK->Q/GCLK at
#                                0.15 ns into 20 fF); hold_rising of D at 0.15/0.15 ns from the table (libread)
#   seq.clock_pin_power_missing_count, ls.internal_power_missing_count, lib.maxcap_beyond_table_count: libread
#   verilog.tool_warnings_count  yosys read_verilog -specify, verilator --lint-only -Wall, iverilog -Wall
set root [file normalize [file dirname [info script]]/..]
source $root/flow/figure.tcl
source $root/flow/libread.tcl
namespace eval fig {
    variable root
    variable work
    variable results
}
set fig::root $root
set fig::work $root/build/figures.work
proc fig::skip {why} { return -code error -errorcode {FIG SKIP} $why }
proc fig::read {f} {
    if {![file readable $f]} { fig::skip "no [string map [list $fig::root/ {}] $f]" }
    set fd [open $f]; set t [::read $fd]; close $fd; return $t
}
# results.txt lines (this run's PASS/FAIL lines), tags stripped
proc fig::results {} {
    set ls {}
    foreach line [split [fig::read $fig::results] \n] {
        if {![regexp {^(PASS|FAIL) (.*)$} $line -> v t]} continue
        regsub {^(\[\S+ [^\]\s]+\]\s*)+} $t "" t
        lappend ls [list $v $t]
    }
    return $ls
}
proc fig::libfile {family corner} {
    set b [exec tclsh $fig::root/char/common.tcl libbase $corner]
    if {$family ne "dotaper_hv"} { regsub {^dotaper_hv} $b $family b }
    foreach f [list $fig::root/lib/$b.lib.gz $fig::root/lib/$b.lib] { if {[file readable $f]} { return $f } }
    fig::skip "no Liberty lib/$b.lib(.gz)"
}
# every Liberty of a family: lib/<family>_*.lib.gz, or .lib where no .gz
proc fig::libs {family} {
    set out [dict create]
    foreach f [lsort [glob -nocomplain -directory $fig::root/lib ${family}_*.lib ${family}_*.lib.gz]] {
        set b [file tail $f]; regsub {\.gz$} $b "" b
        if {![dict exists $out $b] || [string match *.gz $f]} { dict set out $b $f }
    }
    if {![dict size $out]} { fig::skip "no lib/${family}_*.lib" }
    # issue 52: a figure counted over the Liberty must not shrink with it: every corner the library
    # is characterised at, and in each file every cell of cells/ of this family, or no figure
    set want [lmap c [fig::cells] { expr {[regexp {^dotaper_ls(up|dn)_} $c] == ($family eq "dotaper_ls_hv") ? $c : [continue]} }]
    foreach c {typ slow fast} {
        if {![llength [lsearch -all -glob [dict keys $out] ${family}_${c}_*]]} { fig::skip "no lib/${family}_${c}_*.lib: corner $c missing" }
    }
    foreach f [dict values $out] {
        set have [lmap g [dict get [fig::lib $f] groups] { expr {[dict get $g type] eq "cell" ? [lindex [dict get $g args] 0] : [continue]} }]
        set miss [lmap c $want { expr {$c in $have ? [continue] : $c} }]
        if {[llength $miss]} { fig::skip "[file tail $f] lacks [llength $miss] cells of cells/: [join [lrange $miss 0 4] {, }]" }
    }
    return [dict values $out]
}
variable fig::libcache [dict create]
proc fig::lib {f} {
    variable libcache
    if {![dict exists $libcache $f]} { dict set libcache $f [libread::file $f] }
    return [dict get $libcache $f]
}
proc fig::sta {name script} {
    file mkdir $fig::work
    set f $fig::work/$name.tcl
    set fd [open $f w]; puts $fd $script; close $fd
    if {[catch {exec sta -no_init -no_splash -exit $f 2>@1} out]} { error "sta failed on $f: [lindex [split [string trim $out] \n] end]" }
    set fd [open $fig::work/$name.log w]; puts $fd $out; close $fd
    if {[regexp -line {^(Error|Warning).*$} $out m]} { error "sta: $m (see $fig::work/$name.log)" }
    return $out
}
proc fig::cells {} { lmap d [glob -nocomplain -type d -directory $fig::root/cells *] { file tail $d } }

# ---- the producers: each returns {value where} or calls fig::skip ----
set P [dict create]
dict set P fo4.inv_hv_1.typ_ps {
    source $fig::root/flow/fo4.tcl
    set c dotaper_inv_hv_1
    set pex $fig::root/build/cells/$c/pex.spice
    if {![file readable $pex]} { fig::skip "no build/cells/$c/pex.spice" }
    lassign [fo4 $c $pex typ $fig::work/fo4] hl lh
    list [format %.2f [expr {($hl+$lh)/2*1e12}]] "flow/fo4.tcl, extracted $c, typ, mean of tpHL [format %.1f [expr {$hl*1e12}]] and tpLH [format %.1f [expr {$lh*1e12}]] ps"
}
dict set P buf.pair_speedup_min_pct {
    set min ""; set n 0; set at ""
    foreach l [fig::results] {
        lassign $l v t
        if {![string match "buffer pair*" $t]} continue
        if {![regexp {buffer pair \(([^)]+)\): (\S+) .* than (\S+) at .*: mean ([0-9.eE+-]+) -> ([0-9.eE+-]+) ps} $t -> k b2 b t1 t2]} {
            fig::skip "unreadable buffer-pair line: $t"
        }
        set g [expr {100*(1.0 - $t2/$t1)}]
        incr n
        if {$min eq "" || $g < $min} { set min $g; set at "$b2 vs $b ($k)" }
    }
    if {!$n} { fig::skip "no buffer-pair line (char/family.tcl) in results.txt" }
    list [format %.2f $min] "char/family.tcl via results.txt: least of $n pairs, $at"
}
dict set P dly.cin_max_ff {
    set cells [lsearch -all -inline -regexp [fig::cells] {_dly}]
    if {![llength $cells]} { fig::skip "no delay cell in cells/" }
    set s ""
    foreach f [fig::libs dotaper_hv] {
        append s "read_liberty [list $f]\n"
    }
    append s "foreach l \[get_libs *\] { foreach c {$cells} { foreach p \[get_lib_pins -quiet \[get_name \$l\]/\$c/*\] { if {\[get_property \$p direction\] eq \"input\"} { puts \"CIN \[get_name \$l\] \$c \[get_name \$p\] \[get_property \$p capacitance\]\" } } } }\n"
    set out [fig::sta dlycin $s]
    set max ""; set at ""; set n 0
    foreach {- l c p v} [regexp -all -inline -line {^CIN (\S+) (\S+) (\S+) (\S+)$} $out] {
        incr n
        if {$max eq "" || $v > $max} { set max $v; set at "$c/$p $l" }
    }
    foreach c $cells { if {![regexp -line "^CIN \\S+ $c " $out]} { fig::skip "$c in no Liberty" } }
    list [format %.4f [expr {$max*1e3}]] "OpenSTA, largest of $n input pins of [llength $cells] delay cells in every corner: $at"
}
# picker: every case, both corners
proc fig::verify {} {
    set cases [lsort [lmap d [glob -nocomplain -directory $fig::root/tests/cases/picker *] { file tail $d }]]
    if {![llength $cases]} { fig::skip "no tests/cases/picker" }
    set mk $fig::root/build/make.verify.log
    set mlog [expr {[file readable $mk] ? [fig::read $mk] : ""}]
    set r {}
    foreach c $cases { foreach k {typ slow} {
        set f $fig::root/build/verify/${c}_$k.log
        set line ""
        if {[file readable $f] && ![string match "*Target 'build/verify/${c}_$k.log' not remade*" $mlog]} {
            set line [lindex [split [string trim [fig::read $f]] \n] end]
        }
        lappend r [list $c $k $line]
    } }
    return $r
}
dict set P picker.verify_error_max_pct {
    set max ""; set at ""
    foreach x [fig::verify] {
        lassign $x c k line
        if {![regexp {error=([-+0-9.]+)%} $line -> e]} { fig::skip "no error of $c $k in build/verify/${c}_$k.log" }
        if {$max eq "" || abs($e) > $max} { set max [expr {abs($e)}]; set at "$c $k" }
    }
    list $max "build/verify/*.log, largest |extracted - predicted| / predicted of every case and corner: $at"
}
dict set P picker.cases_count {
    set n 0; set all 0
    foreach {t s} [concat {*}[lmap x [fig::verify] { list [lindex $x 0] [lindex $x 2] }]] {
        dict lappend byc $t $s
    }
    dict for {c ls} $byc {
        incr all
        set ok 1
        foreach l $ls { if {![regexp {extracted=\S} $l] || ![regexp {^(PASS|FAIL) } $l]} { set ok 0 } }
        incr n $ok
    }
    list $n "build/verify/*.log: cases laid out, extracted and simulated at typ and slow, of $all in tests/cases/picker"
}
dict set P picker.limit_violations_count {
    set n 0; set bad {}
    foreach x [fig::verify] {
        lassign $x c k line
        if {![regexp {^(PASS|FAIL) .*extracted=\S} $line]} { fig::skip "no result of $c $k in build/verify/${c}_$k.log" }
        if {[string match "*above T_max*" $line] || [string match "*above A_max*" $line]} { incr n; lappend bad "$c $k" }
    }
    list $n "build/verify/*.log, case-corners whose extracted chain breaks T_max x (1 + band) or A_max[expr {$n ? ": [join $bad {, }]" : ""}]"
}
dict set P study.equal_delay_max_pct {
    set v [fig::read $fig::root/study/variants.tcl]
    namespace eval ::fig::sv $v
    set rname [lindex $::fig::sv::reference 0]
    set max ""; set at ""; set n 0
    foreach k {typ slow} {
        set rows [split [string trim [fig::read $fig::root/build/study/table_$k.txt]] \n]
        foreach r $rows {
            lassign $r name m - - - - t
            if {$name eq $rname} continue
            set ref [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows $rname] $m] 6]
            if {$ref eq "" || ![string is double -strict $t]} continue
            set e [expr {100*abs($t-$ref)/$ref}]
            incr n
            if {$max eq "" || $e > $max} { set max $e; set at "$name/$m $k" }
        }
    }
    if {!$n} { fig::skip "no variant row beside the reference $rname in build/study/table_*.txt" }
    list [format %.3f $max] "build/study/table_{typ,slow}.txt, largest of $n variant delays from the reference $rname: $at"
}
dict set P kitcopy.max_coverage {
    set t [fig::read $fig::root/build/xor/xor.ok.log]
    if {![regexp -line {^KITXOR: (PASS|FAIL)} $t]} { fig::skip "build/xor/xor.ok.log has no KITXOR verdict" }
    # per cell: the measured C, else the largest bound (an upper bound of C)
    set max ""; set at ""; set n 0
    foreach line [split $t \n] {
        if {![regexp {^\s+(dotaper_\S+)\s} $line -> c]} continue
        incr n
        if {[regexp {measured (\S+) .* C=([0-9.]+)} $line -> k v]} { set what "$c in $k measured" } \
        elseif {[regexp {largest bound ([0-9.]+): (\S+)} $line -> v k]} { set what "$c vs $k bound" } \
        else { fig::skip "unreadable line of xor.ok.log: $line" }
        if {$max eq "" || $v > $max} { set max $v; set at $what }
    }
    foreach {- c k v} [regexp -all -inline {(dotaper_\S+) contains (\S+) \([^)]*\) C=([0-9.]+)} $t] {
        if {$max eq "" || $v > $max} { set max $v; set at "$c contains $k" }
    }
    if {$max eq ""} { fig::skip "no cell line in build/xor/xor.ok.log" }
    list $max "flow/kitxor.py (build/xor/xor.ok.log), $n cells, largest C (measured, else its bound): $at"
}
dict set P resim.delay_error_max_pct {
    set max ""; set at ""; set seen {}; set unk 0
    foreach l [fig::results] {
        lassign $l v t
        if {![regexp {^resim (\S+) (typ|slow|fast)\M} $t -> c k]} continue
        dict set seen "$c $k" 1
        set es {}
        if {$v eq "PASS"} {
            regsub {\s*\(limits:.*$} $t "" w
            if {[regexp {worst .*\mdelay ([0-9.]+) %} $w -> e]} { lappend es $e } \
            elseif {![string match "*->*" $t]} continue \
            else { fig::skip "no delay error in: $t" }
        } else {
            foreach {- e} [regexp -all -inline {cell_(?:rise|fall) Liberty [^(]*\(([-+0-9.]+) %} $t] { lappend es [expr {abs($e)}] }
            if {![llength $es]} {
                if {[string match "*simulation failed*" $t] || [string match "*missing from OpenSTA*" $t]} { fig::skip "no delay measured for $c $k: $t" }
                incr unk; continue
            }
        }
        foreach e $es { if {$max eq "" || $e > $max} { set max $e; set at "$c $k" } }
    }
    set need [expr {3*[llength [lsearch -all -inline -not -regexp [fig::cells] {^dotaper_ls(up|dn)}]]}]
    if {[dict size $seen] < $need} { fig::skip "resim lines for [dict size $seen] of $need cell-corners in results.txt" }
    if {$max eq ""} { fig::skip "no delay error in the resim lines" }
    list $max "char/resim.tcl via results.txt, largest delay error of [dict size $seen] cell-corners: $at[expr {$unk ? "; $unk FAIL lines on other quantities (delay within its limit)" : ""}]"
}
dict set P leakage.negative_count {
    set n 0; set nl 0; set where {}
    foreach f [concat [fig::libs dotaper_hv] [fig::libs dotaper_ls_hv]] {
        set g [fig::lib $f]; incr nl
        foreach c [libread::kids $g cell] {
            set vals [list [libread::attr $c cell_leakage_power]]
            foreach lp [libread::kids $c leakage_power] { lappend vals [libread::attr $lp value] }
            foreach v $vals {
                if {$v ne "" && [string is double -strict $v] && $v < 0} { incr n; lappend where "[dict get $c args] [file tail $f]" }
            }
        }
    }
    list $n "flow/libread.tcl, cell_leakage_power and leakage_power values < 0 in $nl Liberty files[expr {$n ? ": [join [lrange $where 0 4] {, }]" : ""}]"
}
# sequential cells of a library group: cells with an ff, latch or statetable group or a clock pin
proc fig::seqcells {g} {
    set o {}
    foreach c [libread::kids $g cell] {
        set seq [expr {[llength [concat [libread::kids $c ff] [libread::kids $c latch] [libread::kids $c statetable]]] > 0}]
        foreach p [libread::kids $c pin] {
            if {[libread::attr $p clock] eq "true" || [libread::attr $p clock_gate_clock_pin] eq "true"} { set seq 1 }
        }
        if {$seq} { lappend o $c }
    }
    return $o
}
dict set P seq.clock_pin_power_missing_count {
    set miss [dict create]; set all [dict create]
    foreach f [fig::libs dotaper_hv] {
        set g [fig::lib $f]
        foreach c [fig::seqcells $g] {
            set name [dict get $c args]; dict set all $name 1
            set cps [lmap p [libread::kids $c pin] { expr {[libread::attr $p clock] eq "true" || [libread::attr $p clock_gate_clock_pin] eq "true" ? $p : [continue]} }]
            if {![llength $cps]} { dict set miss $name "no clock pin"; continue }
            foreach p $cps { if {![llength [libread::kids $p internal_power]]} { dict set miss $name "[dict get $p args] in [file tail $f]" } }
        }
    }
    if {![dict size $all]} { fig::skip "no sequential cell in the Liberty" }
    list [dict size $miss] "flow/libread.tcl, [dict size $all] sequential cells, every corner, no internal_power group in the clock pin[expr {[dict size $miss] ? ": [join [lrange [dict keys $miss] 0 5] {, }]" : ""}]"
}
dict set P ls.internal_power_missing_count {
    set miss {}; set n 0
    foreach f [fig::libs dotaper_ls_hv] {
        set g [fig::lib $f]
        foreach c [libread::kids $g cell] {
            foreach p [libread::kids $c pin] {
                set ipr [lmap ip [libread::kids $p internal_power] { libread::attr $ip related_pin }]
                foreach t [libread::kids $p timing] {
                    if {[string match *constraint* [lmap k [dict get $t groups] {dict get $k type}]] || [string match {*setup*} [libread::attr $t timing_type]] || [string match {*hold*} [libread::attr $t timing_type]]} continue
                    set rp [libread::attr $t related_pin]
                    foreach r $rp {
                        incr n
                        if {$r ni [concat {*}$ipr]} { lappend miss "[dict get $c args] $r->[dict get $p args] [file tail $f]" }
                    }
                }
            }
        }
    }
    if {!$n} { fig::skip "no level-shifter arc in lib/dotaper_ls_hv_*" }
    list [llength $miss] "flow/libread.tcl, $n level-shifter arcs of every corner without an internal_power group related to their input[expr {[llength $miss] ? ": [join [lrange $miss 0 3] {, }]" : ""}]"
}
# an output's max_capacitance against its tables: beyond the largest load index (any corner),
# or, at the slow corner, not the load where the output transition (larger of rise/fall at the
# input slew max_transition, clipped to the table) reaches the max_transition (within 2 %)
dict set P lib.maxcap_beyond_table_count {
    set bad [dict create]; set n [dict create]
    foreach fam {dotaper_hv dotaper_ls_hv} {
        foreach f [fig::libs $fam] {
            set g [fig::lib $f]
            set slow [string match *_slow_* [file tail $f]]
            set dmt [libread::attr $g default_max_transition]
            foreach c [libread::kids $g cell] {
                foreach p [libread::kids $c pin] {
                    if {[libread::attr $p direction] ne "output"} continue
                    set key "[dict get $c args]/[dict get $p args]"
                    set mc [libread::attr $p max_capacitance]
                    set tabs {}
                    foreach t [libread::kids $p timing] {
                        foreach k [dict get $t groups] {
                            if {[dict get $k type] in {cell_rise cell_fall rise_transition fall_transition}} { lappend tabs [list [dict get $k type] [libread::table $g $k]] }
                        }
                    }
                    if {![llength $tabs]} continue
                    dict set n $key 1
                    if {$mc eq ""} { dict set bad $key "no max_capacitance ([file tail $f])"; continue }
                    set top 0
                    foreach tt $tabs { set i2 [lindex $tt 1 1]; if {[llength $i2] && [lindex $i2 end] > $top} { set top [lindex $i2 end] } }
                    if {$mc > $top*(1+1e-9)} { dict set bad $key "max_capacitance $mc beyond the table ($top, [file tail $f])"; continue }
                    if {!$slow} continue
                    set mt [libread::attr $p max_transition $dmt]
                    if {$mt eq ""} { dict set bad $key "no max_transition"; continue }
                    # the load where the worst transition reaches mt, on the table's load axis
                    set tr {}
                    foreach tt $tabs { if {[string match *_transition [lindex $tt 0]]} { lappend tr [lindex $tt 1] } }
                    if {![llength $tr]} continue
                    set i2 [lindex $tr 0 1]
                    set worst {}
                    foreach x $i2 {
                        set w ""
                        foreach tab $tr {
                            set i1 [lindex $tab 0]
                            set s [expr {$mt > [lindex $i1 end] ? [lindex $i1 end] : $mt}]
                            set v [libread::at $tab $s $x]
                            if {$w eq "" || $v > $w} { set w $v }
                        }
                        lappend worst $w
                    }
                    if {[lindex $worst end] < $mt} { set cstar [lindex $i2 end]; set reach 0 } else {
                        set cstar [lindex $i2 0]; set reach 1
                        for {set i 1} {$i < [llength $i2]} {incr i} {
                            if {[lindex $worst $i] >= $mt} {
                                set x0 [lindex $i2 [expr {$i-1}]]; set x1 [lindex $i2 $i]
                                set y0 [lindex $worst [expr {$i-1}]]; set y1 [lindex $worst $i]
                                set cstar [expr {$y1 == $y0 ? $x1 : $x0 + ($x1-$x0)*($mt-$y0)/($y1-$y0)}]
                                break
                            }
                        }
                    }
                    if {!$reach} { dict set bad $key "slow transition [format %.3g [lindex $worst end]] ns < max_transition $mt ns at the table's last load" } \
                    elseif {abs($mc-$cstar) > 0.02*$cstar} { dict set bad $key "max_capacitance $mc pF, slow transition reaches $mt ns at [format %.4g $cstar] pF" }
                }
            }
        }
    }
    if {![dict size $n]} { fig::skip "no output with timing tables in the Liberty" }
    list [dict size $bad] "flow/libread.tcl, [dict size $n] outputs of every Liberty[expr {[dict size $bad] ? ": e.g. [lindex [dict keys $bad] 0] [lindex [dict values $bad] 0]" : ""}]"
}
# seq figures: OpenSTA on the typ Liberty
proc fig::seqsta {} {
    variable seqsta
    if {[info exists seqsta]} { return $seqsta }
    set lib [fig::libfile dotaper_hv typ]
    set s "read_liberty [list $lib]\nset l \[get_name \[lindex \[get_libs *\] 0\]\]\n"
    append s "foreach c {dotaper_dfrbp_hv_1 dotaper_dfrbpq_hv_1 dotaper_dfxtp_hv_1 dotaper_dlclkp_hv_1} { set lc \[get_lib_cells -quiet \$l/\$c\]; if {\$lc ne {}} { puts \"AREA \$c \[get_property \$lc area\]\" } }\n"
    append s "set p \[get_lib_pins -quiet \$l/dotaper_dfrbp_hv_1/CLK\]; if {\$p ne {}} { puts \"CLKCAP \[get_property \$p capacitance\]\" }\n"
    set out [fig::sta seqarea $s]
    set d [dict create]
    foreach {- c a} [regexp -all -inline -line {^AREA (\S+) (\S+)$} $out] { dict set d area $c $a }
    if {[regexp -line {^CLKCAP (\S+)$} $out -> v]} { dict set d clkcap $v }
    # CLK->Q and CLK->GCLK: one instance each, 0.15 ns input slews, 20 fF loads
    set v "module top (input clk, input d, input rb, input g, output q, output qn, output gclk);\n"
    set insts {}
    if {[dict exists $d area dotaper_dfrbp_hv_1]} { append v "  dotaper_dfrbp_hv_1 u0 (.CLK(clk), .D(d), .RESET_B(rb), .Q(q), .Q_N(qn));\n"; lappend insts {u0/CLK u0/Q ffq} }
    if {[dict exists $d area dotaper_dlclkp_hv_1]} { append v "  dotaper_dlclkp_hv_1 u1 (.CLK(clk), .GATE(g), .GCLK(gclk));\n"; lappend insts {u1/CLK u1/GCLK icg} }
    append v "endmodule\n"
    file mkdir $fig::work
    set fd [open $fig::work/seq_top.v w]; puts $fd $v; close $fd
    set s "read_liberty [list $lib]\nread_verilog [list $fig::work/seq_top.v]\nlink_design top\n"
    append s "set_input_transition 0.15 \[all_inputs\]\nset_load 0.020 \[all_outputs\]\n"
    foreach i $insts { lassign $i a b k; append s "puts \"@@ $k\"\nreport_dcalc -from $a -to $b -digits 6\n" }
    set out [fig::sta seqdcalc $s]
    foreach blk [lrange [split [string map {"@@ " \x01} $out] \x01] 1 end] {
        set k [lindex $blk 0]
        set ds [regexp -all -inline -line {^Delay = ([-0-9.eE+]+)} $blk]
        set m ""
        foreach {- x} $ds { if {$m eq "" || $x > $m} { set m $x } }
        if {$m ne ""} { dict set d delay $k $m }
    }
    set seqsta $d
    return $d
}
foreach {id c} {seq.dfrbp_hv_1.area_um2 dotaper_dfrbp_hv_1 seq.dfrbpq_hv_1.area_um2 dotaper_dfrbpq_hv_1 seq.dfxtp_hv_1.area_um2 dotaper_dfxtp_hv_1} {
    dict set P $id [string map [list @C@ $c] {
        set d [fig::seqsta]
        if {![dict exists $d area @C@]} { fig::skip "@C@ not in the typ Liberty" }
        list [dict get $d area @C@] "OpenSTA, area of @C@ in the typ Liberty"
    }]
}
dict set P seq.dfrbp_hv_1.clk_cap_ff {
    set d [fig::seqsta]
    if {![dict exists $d clkcap]} { fig::skip "dotaper_dfrbp_hv_1/CLK not in the typ Liberty" }
    list [format %.4f [expr {[dict get $d clkcap]*1e3}]] "OpenSTA, capacitance of dotaper_dfrbp_hv_1/CLK in the typ Liberty"
}
dict set P seq.dfrbp_hv_1.clk_to_q_ps {
    set d [fig::seqsta]
    if {![dict exists $d delay ffq]} { fig::skip "no CLK->Q arc of dotaper_dfrbp_hv_1 (typ Liberty)" }
    list [format %.2f [expr {[dict get $d delay ffq]*1e3}]] "OpenSTA report_dcalc, typ Liberty, CLK 0.15 ns slew, Q into 20 fF, larger of rise/fall"
}
dict set P seq.dlclkp_hv_1.clk_to_gclk_ps {
    set d [fig::seqsta]
    if {![dict exists $d delay icg]} { fig::skip "no CLK->GCLK arc of dotaper_dlclkp_hv_1 (typ Liberty)" }
    list [format %.2f [expr {[dict get $d delay icg]*1e3}]] "OpenSTA report_dcalc, typ Liberty, CLK 0.15 ns slew, GCLK into 20 fF, larger of rise/fall"
}
dict set P seq.dfrbp_hv_1.hold_ps {
    set f [fig::libfile dotaper_hv typ]
    set g [fig::lib $f]
    set c [lsearch -inline -index 1 [lmap x [libread::kids $g cell] { list $x [dict get $x args] }] dotaper_dfrbp_hv_1]
    if {$c eq ""} { fig::skip "dotaper_dfrbp_hv_1 not in the typ Liberty" }
    set c [lindex $c 0]
    set vals {}
    foreach p [libread::kids $c pin] {
        if {[dict get $p args] ne "D"} continue
        foreach t [libread::kids $p timing] {
            if {[libread::attr $t timing_type] ne "hold_rising"} continue
            foreach k [dict get $t groups] {
                if {[dict get $k type] in {rise_constraint fall_constraint}} { lappend vals [libread::at [libread::table $g $k] 0.15 0.15] }
            }
        }
    }
    if {![llength $vals]} { fig::skip "no hold_rising table of D in dotaper_dfrbp_hv_1 (typ)" }
    list [format %.2f [expr {[tcl::mathfunc::max {*}$vals]*1e3}]] "flow/libread.tcl, hold_rising of D in the typ Liberty at 0.15 ns data and clock slews, larger of rise/fall"
}
dict set P verilog.tool_warnings_count {
    set v $fig::root/lib/dotaper_hv.v
    if {![file readable $v]} { fig::skip "no lib/dotaper_hv.v" }
    file mkdir $fig::work/verilog
    set cnt {}
    catch {exec yosys -p "read_verilog -specify $v" 2>@1} o
    lappend cnt yosys [regexp -all -nocase -line {warning} $o]
    catch {exec verilator --lint-only -Wall --Mdir $fig::work/verilog $v 2>@1} o
    lappend cnt verilator [regexp -all -line {^%Warning} $o]
    catch {exec iverilog -Wall -g2005 -gspecify -o $fig::work/verilog/a.vvp $v 2>@1} o
    lappend cnt iverilog [regexp -all -nocase -line {warning} $o]
    set n 0; foreach {t k} $cnt { incr n $k }
    list $n "lib/dotaper_hv.v: [join [lmap {t k} $cnt { string cat "$t " $k }] {, }] warnings (yosys read_verilog -specify, verilator --lint-only -Wall, iverilog -Wall)"
}

# ---- main ----
set fig::results $root/build/results.txt
set ids {}
set args $argv
while {[llength $args]} {
    set a [lindex $args 0]
    if {$a eq "-results"} { set fig::results [file normalize [lindex $args 1]]; set args [lrange $args 2 end]; continue }
    if {![dict exists $P $a]} { puts stderr "figures: no producer for '$a' (known: [join [dict keys $P] {, }])"; exit 2 }
    lappend ids $a; set args [lrange $args 1 end]
}
if {![llength $ids]} { set ids [dict keys $P] }
set rc 0
foreach id $ids {
    figure::drop $id
    if {[catch {apply [list {} [dict get $P $id]]} r opts]} {
        if {[dict get $opts -errorcode] eq {FIG SKIP}} { puts "figure $id: not measured ($r)" } \
        else { puts "FAIL figure $id: producer error: [lindex [split $r \n] 0]"; set rc 1 }
        continue
    }
    lassign $r value where
    if {[catch {figure::put $id $value $where} e]} { puts "FAIL figure $id: $e"; set rc 1; continue }
    puts "figure $id = $value ($where)"
}
exit $rc
