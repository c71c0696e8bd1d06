# Plot IDD(t) and local VDD(t) of every variant at typ (package supply) from
# build/study/wave_typ.txt (ngspice wrdata: per variant i(VS), v(VDD local)) as MVG, and PNG when ImageMagick is present.
# usage: tclsh study/plot.tcl WAVE.txt OUT.mvg
lassign $argv in out
set root [file dirname [file normalize [info script]]]/..
source $root/study/variants.tcl
set names [lmap v $variants {lindex $v 0}]
# the edge that charges CL: input falling at 0.5 ns for an odd chain, rising at 10.5 ns for an even one
set shift [lmap v $variants {expr {[llength [lindex $v 1]] % 2 ? 0.0 : 10e-9}}]
set fd [open $in]; set lines [split [string trim [read $fd]] \n]; close $fd
set W 900; set H 300; set col {#1f77b4 #d62728 #2ca02c #9467bd}
set t0 0.5e-9; set t1 4e-9
proc sx {t} { global W t0 t1; return [expr {60 + ($W-80)*($t-$t0)/($t1-$t0)}] }
# ImageMagick vector graphics (MVG); rendered to PNG by convert when present
set svg "viewbox 0 0 $W [expr {2*$H+40}]\nfill white\nrectangle 0,0 $W,[expr {2*$H+40}]\nfont DejaVu-Sans\nfont-size 12\n"
foreach {panel lo hi unit k0} {0 0 0.02 "IDD (A)" 1 1 3.0 3.45 "VDD local (V)" 3} {
    set y0 [expr {$panel*($H+20)+10}]
    append svg "fill black\nstroke none\ntext 65,[expr {$y0+15}] '$unit, typ, package supply, 0-3.5 ns after the input edge that makes the output rise'\n"
    append svg "text 5,[expr {$y0+$H-20}] '$lo'\ntext 5,[expr {$y0+30}] '$hi'\n"
    append svg "fill none\nstroke black\nrectangle 60,$y0 [expr {$W-20}],[expr {$y0+$H-20}]\n"
    for {set v 0} {$v < [llength $names]} {incr v} {
        set pts {}
        foreach l $lines {
            set c [regexp -all -inline {\S+} $l]
            set t [expr {[lindex $c 0] - [lindex $shift $v]}]; if {$t < $t0 || $t > $t1} continue
            set val [lindex $c [expr {4*$v + $k0}]]
            if {$panel == 0} { set val [expr {-$val}] }   ;# IDD = current out of the source
            set yy [expr {$y0 + ($H-20)*(1.0-($val-$lo)/($hi-$lo))}]
            lappend pts "[format %.1f [sx $t]],[format %.1f [expr {min(max($yy,$y0),$y0+$H-20)}]]"
        }
        append svg "fill none\nstroke '[lindex $col $v]'\nstroke-width 1.2\npolyline [join $pts { }]\n"
        append svg "stroke none\nfill '[lindex $col $v]'\ntext [expr {$W-200}],[expr {$y0+20+15*$v}] '[lindex $names $v]'\n"
    }
}
set fd [open $out w]; puts -nonewline $fd $svg; close $fd
if {[auto_execok convert] eq ""} { puts "plot: no ImageMagick convert here; wrote $out only"; exit 0 }
if {[catch {exec convert -size ${W}x[expr {2*$H+40}] mvg:$out [file rootname $out].png} err]} { puts stderr "plot: $err"; exit 1 }
puts "wrote [file rootname $out].png"
