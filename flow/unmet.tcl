# Dotaper: the list of what is not met. Evaluates every row of the brief (spec/brief.tsv:
# kind, id, target, source, what) against what this run built and judged, and writes the
# rows that are not met to build/unmet.tsv (kind, id, target, measured, source; tab-separated,
# no header: an empty file means every row is met).
#   tclsh flow/unmet.tcl [-root DIR] [-brief F] [-results F] [-figures DIR] [-out F] [-stamps F]
# Defaults: the repository; spec/brief.tsv, build/results.txt (every PASS/FAIL line tests/run.sh
# counted in this run), build/figures/ (one <id>.tsv per figure, flow/figure.tcl; collected
# into figures.tsv beside the output: build/figures.tsv), build/unmet.tsv, and the stamp list of
# `make print-stamps`.
# Kinds:
#   cell     met when: cells/<cell> exists; a MACRO of lib/dotaper_hv.lef (OpenROAD's LEF reader);
#            a cell of every Liberty corner of its family (OpenSTA: lib/dotaper_hv_*.lib[.gz], a
#            level shifter dotaper_ls* in lib/dotaper_ls_hv_*.lib[.gz]); every stamp of the cell
#            in the stamp list judged PASS in results.txt, and the list holds DRC, netgen LVS,
#            kit LVS, thick oxide, LEF and a simulation or DC check at typ and slow for its kind;
#            placed in build/array/array.cells with "PASS array/drc.ok"; a component of a routed
#            block (DEF) whose every sign-off line is PASS (blocks below).
#   figure   the value of build/figures.tsv compared with the target (<=, >=, =, <, >);
#            no value: "not built" (a <id>.note beside it, a measurement that does not count,
#            is shown with it).
#   fault    a PASS line tagged [fault <id>] (the damage caught) and one tagged [limit <id>]
#            (the case just past the check's limit), and no FAIL line tagged with <id>.
#   feature  a PASS line tagged [feature <id>] and no FAIL line tagged with <id>.
# A tag is the text right after PASS/FAIL: "PASS [fault spacing_cut] ...". A tag or a figure
# naming no row of the brief (or a row of another kind) is itself reported as an unmet row of
# kind "tag" or "figure". A row of another kind, or a target it cannot read, is unmet.
# Prints "unmet: K of N rows (OUT)" and one line per unmet row. Exit 0 (the list does not fail
# CI); exit 2 with one line on bad input.
namespace eval unmet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
proc unmet::die {msg} { puts stderr "unmet: $msg"; exit 2 }
proc unmet::lines {f} {
    set fd [open $f]; set t [read $fd]; close $fd
    return [split [string trimright $t \n] \n]
}

# ---- the brief ----
proc unmet::brief {f} {
    set rows {}; set n 0
    foreach line [unmet::lines $f] {
        incr n
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set c [split $line \t]
        if {[llength $c] < 4} { unmet::die "$f:$n: fewer than 4 tab-separated columns" }
        lassign $c kind id target source what
        if {$kind ni {cell figure fault feature}} { unmet::die "$f:$n: unknown kind '$kind'" }
        if {$id eq ""} { unmet::die "$f:$n: empty id" }
        foreach r $rows { if {[lindex $r 1] eq $id} { unmet::die "$f:$n: id '$id' twice" } }
        lappend rows [list $kind $id $target $source $what]
    }
    return $rows
}

# ---- results.txt: PASS/FAIL lines, their tags ----
# returns dict: lines {{verdict text} ...}, tags {kind,id -> {PASS n FAIL n first-fail text}}
proc unmet::results {f} {
    set ls {}; set tags [dict create]
    if {$f ne "" && [file readable $f]} {
        foreach line [unmet::lines $f] {
            if {![regexp {^(PASS|FAIL) (.*)$} $line -> v text]} continue
            lappend ls [list $v $text]
            set rest $text
            while {[regexp {^\[(\S+) ([^\]\s]+)\]\s*(.*)$} $rest -> k id rest]} {
                set key [list $k $id]
                if {![dict exists $tags $key]} { dict set tags $key [dict create PASS 0 FAIL 0 fail ""] }
                dict with tags $key { incr $v; if {$v eq "FAIL" && $fail eq ""} { set fail $rest } }
            }
        }
    }
    return [dict create lines $ls tags $tags]
}
# the verdict results.txt gives the lines starting with PREFIX (tags aside; PREFIX ends at a word
# boundary: cells/x_1/drc.ok is not cells/x_12/drc.ok): PASS (some PASS, no FAIL), FAIL, or ""
proc unmet::verdict {res prefix} {
    set v ""
    foreach l [dict get $res lines] {
        lassign $l vv text
        regsub {^(\[\S+ [^\]\s]+\]\s*)+} $text "" text
        set n [string length $prefix]
        if {[string equal -length $n $prefix $text] && ![regexp {^[A-Za-z0-9_.]} [string range $text $n end]]} {
            if {$vv eq "FAIL"} { return FAIL }
            set v PASS
        }
    }
    return $v
}

# ---- figures: build/figures/<id>.tsv -> build/figures.tsv ----
proc unmet::figures {dir out} {
    set figs [dict create]; set notes [dict create]; set bad {}
    set text ""
    foreach f [lsort [glob -nocomplain -directory $dir *.tsv]] {
        set id [file rootname [file tail $f]]
        set c [split [lindex [unmet::lines $f] 0] \t]
        lassign $c fid value where
        if {[llength $c] != 3 || $fid ne $id || ![string is double -strict $value]} { lappend bad $id; continue }
        dict set figs $id [list $value $where]
        append text "$id\t$value\t$where\n"
    }
    foreach f [lsort [glob -nocomplain -directory $dir *.note]] {
        dict set notes [file rootname [file tail $f]] [string trim [join [unmet::lines $f] " "]]
    }
    if {$out ne ""} {
        file mkdir [file dirname $out]
        set fd [open $out.tmp w]; puts -nonewline $fd $text; close $fd; file rename -force $out.tmp $out
    }
    return [dict create figs $figs notes $notes bad $bad]
}
proc unmet::compare {target value} {
    if {![regexp {^\s*(<=|>=|=|<|>)\s*([-+0-9.eE]+)\s*$} $target -> op num] || ![string is double -strict $num]} {
        return "?"
    }
    switch -- $op {
        <= { return [expr {$value <= $num}] }
        >= { return [expr {$value >= $num}] }
        =  { return [expr {$value == $num}] }
        <  { return [expr {$value < $num}] }
        >  { return [expr {$value > $num}] }
    }
}

# ---- library artifacts (cells) ----
# Liberty corners of a family: {corner file} from lib/<family>_*.lib.gz (committed) or .lib
proc unmet::corners {root family} {
    set out [dict create]
    foreach f [lsort [glob -nocomplain -directory $root/lib ${family}_*.lib ${family}_*.lib.gz]] {
        set b [file tail $f]; regsub {\.gz$} $b "" b; regsub {\.lib$} $b "" b
        set k [string range $b [string length ${family}_] end]
        if {![dict exists $out $k] || [string match *.gz $f]} { dict set out $k $f }
    }
    return $out
}
# one OpenROAD run: the MACROs of the LEF, the cells of every Liberty file
# returns dict: lef {masters} | lef-error msg; lib,<file> {cells}
proc unmet::readviews {root lef libfiles workdir} {
    set r [dict create lef {} libs [dict create] errors {}]
    file mkdir $workdir
    set s "set fail 0\n"
    set tlef ""
    if {[info exists ::env(FLOW_HOME)]} { set tlef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef }
    if {[file readable $lef]} {
        if {$tlef eq "" || ![file readable $tlef]} {
            dict lappend r errors "no tech LEF (FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef) to read $lef with"
        } else {
            append s "read_lef [list $tlef]\nread_lef [list $lef]\n"
            append s "foreach lib \[\[ord::get_db\] getLibs\] { foreach m \[\$lib getMasters\] { puts \"LEF \[\$m getName\]\" } }\n"
        }
    }
    foreach f $libfiles {
        append s "set before \[get_libs *\]\n"
        append s "if {\[catch {read_liberty [list $f]} e\]} { puts \"LIBERR [list $f] \$e\" } else {\n"
        append s "  foreach l \[get_libs *\] { if {\$l in \$before} continue; foreach c \[get_lib_cells \[get_name \$l\]/*\] { puts \"LIB [list $f] \[get_name \$c\]\" } }\n}\n"
    }
    set fd [open $workdir/views.tcl w]; puts $fd $s; close $fd
    if {[catch {exec openroad -no_init -no_splash -exit $workdir/views.tcl 2>@1} out]} {
        dict lappend r errors "openroad failed reading the views (see $workdir/views.tcl): [lindex [split [string trim $out] \n] end]"
    }
    set fd [open $workdir/views.log w]; puts $fd $out; close $fd
    foreach line [split $out \n] {
        if {[regexp {^LEF (\S+)$} $line -> m]} { dict lappend r lef $m }
        if {[regexp {^LIB (\S+) (\S+)$} $line -> f c]} { dict set r libs $f [concat [expr {[dict exists $r libs $f] ? [dict get $r libs $f] : {}}] [list $c]] }
        if {[regexp {^LIBERR (\S+) (.*)$} $line -> f e]} { dict lappend r errors "cannot read $f: $e" }
    }
    return $r
}
# the masters of a DEF's COMPONENTS
proc unmet::defmasters {f} {
    set ms {}
    if {![file readable $f]} { return $ms }
    set in 0
    foreach line [unmet::lines $f] {
        if {[regexp {^\s*COMPONENTS\s} $line]} { set in 1; continue }
        if {[regexp {^\s*END\s+COMPONENTS} $line]} break
        if {$in && [regexp {^\s*-\s+\S+\s+(\S+)} $line -> m]} { dict set ms $m 1 }
    }
    return [dict keys $ms]
}
# routed, signed-off blocks: name, DEF, the results lines (prefixes) that sign it off
proc unmet::blocks {root} {
    set o build/orfs
    return [list \
        [list block $root/build/block/block.def {"block route" "block drc" "block lvs" "block vddl" "block sta" "block every cell" "block/klvs.ok"}] \
        [list cmp8 $root/$o/cmp8/results/dotaper_hv/cmp8/base/6_final.def \
             {"orfs cmp8 synth..finish" "orfs cmp8 platform" "orfs cmp8 kit DRC" "orfs cmp8 LVS" "orfs cmp8 routed netlist = RTL"}] \
        [list gcd $root/$o/gcd/results/dotaper_hv/gcd/base/6_final.def \
             {"orfs/gcd/orfs.ok" "orfs/gcd/drc.ok" "orfs/gcd/lvs.ok" "orfs/gcd/klvs.ok" "orfs/gcd/equiv.ok" "orfs/gcd/sta.ok"}]]
}
# the checks a cell of its kind must have among its stamps (alternatives: any one set)
proc unmet::needs {root cell} {
    set base {drc.ok lvs.ok klvs.ok thickox.ok cell.lef}
    set d $root/cells/$cell
    if {[string match dotaper_ls* $cell]} { return [list [concat $base ls.ok]] }
    if {[file exists $d/$cell.seq]} { return [list [concat $base seq_typ.ok seq_slow.ok]] }
    if {[file exists $d/$cell.tt]} {
        set s [concat $base sim_typ.ok sim_slow.ok]
        if {[file exists $d/$cell.clk]} { lappend s clkbal_typ.ok clkbal_slow.ok }
        return [list $s]
    }
    if {[string match *_tap_hv $cell]} { return [list [concat $base tapcheck.ok]] }
    if {[regexp {_(fill|decap|antenna)_hv} $cell]} { return [list [concat $base dc_typ.ok dc_slow.ok]] }
    return {}
}

# ---- main ----
set opt [dict create -root $unmet::root -brief "" -results "" -figures "" -out "" -stamps ""]
if {[llength $argv] % 2} { unmet::die "usage: unmet.tcl \[-root DIR\] \[-brief F\] \[-results F\] \[-figures DIR\] \[-out F\] \[-stamps F\]" }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { unmet::die "unknown option '$k' (options: [join [dict keys $opt] {, }])" }
    dict set opt $k $v
}
set root [file normalize [dict get $opt -root]]
foreach {k d} {-brief spec/brief.tsv -results build/results.txt -figures build/figures -out build/unmet.tsv} {
    if {[dict get $opt $k] eq ""} { dict set opt $k $root/$d }
}
set bf [dict get $opt -brief]
if {![file readable $bf]} { unmet::die "cannot read the brief $bf (make shared-sync copies it)" }
set rows [unmet::brief $bf]
set out [dict get $opt -out]
set res [unmet::results [dict get $opt -results]]
if {![file readable [dict get $opt -results]]} { set noresults "no [dict get $opt -results]" } else { set noresults "" }
set F [unmet::figures [dict get $opt -figures] [file join [file dirname $out] figures.tsv]]

set unmet {}
proc unmet::add {kind id target measured source} {
    upvar unmet unmet
    lappend unmet [list $kind $id $target [string map {\t " " \n " "} $measured] $source]
}
set ids [dict create]
foreach r $rows { dict set ids [lindex $r 1] [lindex $r 0] }

# cells: read the views only if the brief has a cell row
set cellrows [lsearch -all -inline -index 0 $rows cell]
if {[llength $cellrows]} {
    set fam [dict create dotaper_hv [unmet::corners $root dotaper_hv] dotaper_ls_hv [unmet::corners $root dotaper_ls_hv]]
    set libfiles {}
    dict for {- cs} $fam { dict for {- f} $cs { lappend libfiles $f } }
    set lef $root/lib/dotaper_hv.lef
    set V [unmet::readviews $root $lef $libfiles [file dirname $out]/unmet]
    set viewerr [dict get $V errors]
    # stamps: the list of make print-stamps (or a file holding it)
    if {[dict get $opt -stamps] ne ""} {
        if {![file readable [dict get $opt -stamps]]} { unmet::die "cannot read [dict get $opt -stamps]" }
        set stamps [join [unmet::lines [dict get $opt -stamps]] " "]
    } elseif {[catch {exec make -s -C $root print-stamps 2>@1} stamps]} {
        set viewerr [concat $viewerr [list "make print-stamps failed"]]; set stamps {}
    }
    set cstamps [dict create]
    foreach s $stamps {
        if {[regexp {^(?:.*/)?build/cells/([^/]+)/([^/]+)$} $s -> c st]} { dict lappend cstamps $c $st }
    }
    set arr {}
    if {[file readable $root/build/array/array.cells]} {
        foreach line [unmet::lines $root/build/array/array.cells] { lappend arr [lindex $line 0] }
    }
    set arrok [unmet::verdict $res "array/drc.ok"]
    set inblock [dict create]; set blockstate {}
    foreach b [unmet::blocks $root] {
        lassign $b bname def prefixes
        set why {}
        foreach p $prefixes { if {[unmet::verdict $res $p] ne "PASS"} { lappend why "$p not PASS" } }
        set ms [unmet::defmasters $def]
        if {![llength $ms]} { lappend why "no [file tail $def]" }
        if {![llength $why]} { foreach m $ms { dict lappend inblock $m $bname } }
    }
}
foreach r $rows {
    lassign $r kind id target source what
    switch -- $kind {
        cell {
            if {$target ne "signed"} { unmet::add $kind $id $target "cannot evaluate target '$target'" $source; continue }
            if {![file isdirectory $root/cells/$id]} { unmet::add $kind $id $target "not built" $source; continue }
            set miss $viewerr
            if {$noresults ne ""} { lappend miss $noresults }
            if {$id ni [dict get $V lef]} { lappend miss "no MACRO in lib/dotaper_hv.lef" }
            set f [expr {[string match dotaper_ls* $id] ? "dotaper_ls_hv" : "dotaper_hv"}]
            set cs [dict get $fam $f]
            if {![dict size $cs]} { lappend miss "no Liberty lib/${f}_*.lib" }
            dict for {k file} $cs {
                if {![dict exists $V libs $file] || $id ni [dict get $V libs $file]} { lappend miss "no Liberty $k" }
            }
            set have [expr {[dict exists $cstamps $id] ? [dict get $cstamps $id] : {}}]
            set notpass {}
            foreach st $have {
                if {[unmet::verdict $res "cells/$id/$st"] ne "PASS"} { lappend notpass $st }
            }
            if {[llength $notpass]} { lappend miss "not PASS: [join $notpass {, }]" }
            set needs [unmet::needs $root $id]
            if {![llength $needs]} { lappend miss "no simulation or DC check known for its kind" } else {
                set lack {}
                foreach st [lindex $needs 0] { if {$st ni $have} { lappend lack $st } }
                if {[llength $lack]} { lappend miss "no check [join $lack {, }]" }
            }
            if {$id ni $arr} { lappend miss "not in the abutment array" } elseif {$arrok ne "PASS"} { lappend miss "array DRC not PASS" }
            if {![dict exists $inblock $id]} { lappend miss "not in a routed, signed-off block" }
            if {[llength $miss]} { unmet::add $kind $id $target [join $miss "; "] $source }
        }
        figure {
            if {![dict exists $F figs $id]} {
                set m "not built"
                if {[dict exists $F notes $id]} { append m " ([dict get $F notes $id])" }
                if {$id in [dict get $F bad]} { append m " (unreadable [file tail [dict get $opt -figures]]/$id.tsv)" }
                unmet::add $kind $id $target $m $source; continue
            }
            lassign [dict get $F figs $id] value where
            set ok [unmet::compare $target $value]
            if {$ok eq "?"} { unmet::add $kind $id $target "$value ($where); cannot read the target" $source } \
            elseif {!$ok} { unmet::add $kind $id $target "$value ($where)" $source }
        }
        fault - feature {
            set need [expr {$kind eq "fault" ? {fault limit} : {feature}}]
            if {$target ni {caught built}} { unmet::add $kind $id $target "cannot evaluate target '$target'" $source; continue }
            set miss {}; set fails {}
            foreach k {fault limit feature} {
                set key [list $k $id]
                if {[dict exists $res tags $key] && [dict get $res tags $key FAIL]} { lappend fails "\[$k $id\] FAIL: [dict get $res tags $key fail]" }
            }
            foreach k $need {
                set key [list $k $id]
                if {![dict exists $res tags $key] || ![dict get $res tags $key PASS]} {
                    lappend miss [expr {$k eq "limit" ? "no limit case" : ($k eq "fault" ? "no damage test" : "no test")}]
                }
            }
            if {[llength $fails]} { unmet::add $kind $id $target [join [concat $fails $miss] "; "] $source } \
            elseif {[llength $miss] == [llength $need]} { unmet::add $kind $id $target "not built ([join $miss {, }])" $source } \
            elseif {[llength $miss]} {
                set have [expr {"no damage test" in $miss ? "limit case PASS" : "damage caught"}]
                unmet::add $kind $id $target "$have; [join $miss {, }]" $source
            }
        }
    }
}
# typo guard: tags and figures that name no row of the brief (or one of another kind)
dict for {key c} [dict get $res tags] {
    lassign $key k id
    set want [expr {$k eq "feature" ? "feature" : ($k in {fault limit} ? "fault" : "")}]
    if {$want eq ""} { unmet::add tag "$k $id" "a tag of the brief" "unknown tag kind '$k' in [dict get $c PASS] PASS / [dict get $c FAIL] FAIL lines" results.txt; continue }
    if {![dict exists $ids $id]} { unmet::add tag "$k $id" "a $want row of the brief" "no row '$id' in the brief" results.txt } \
    elseif {[dict get $ids $id] ne $want} { unmet::add tag "$k $id" "a $want row of the brief" "'$id' is a [dict get $ids $id] row" results.txt }
}
foreach id [lsort [concat [dict keys [dict get $F figs]] [dict get $F bad]]] {
    if {![dict exists $ids $id] || [dict get $ids $id] ne "figure"} {
        unmet::add figure $id "a figure row of the brief" "[file tail [dict get $opt -figures]]/$id.tsv names no figure row" figures
    }
}
file mkdir [file dirname $out]
set fd [open $out.tmp w]
foreach u $unmet { puts $fd [join $u \t] }
close $fd
file rename -force $out.tmp $out
puts "unmet: [llength $unmet] of [llength $rows] rows ([string map [list $root/ ""] $out])"
foreach u $unmet {
    lassign $u kind id target measured source
    puts "  $kind $id | $target | $measured | $source"
}
