# docs/cells.md: cell sizes (from the .mag boundary) and post-extraction FO4 of inv_hv_1.
# usage: tclsh report.tcl OUT cell ...   (OUT: build/docs/cells.md, compared with the committed
# docs/cells.md by tests/reports.sh; no figure typed by hand)
source [file dirname [info script]]/fo4.tcl
set root [file normalize [file dirname [info script]]/..]
lassign $argv out
set cells [lrange $argv 1 end]
set o "# Dotaper cells: sizes and first measurements\n\nGenerated into build/docs/cells.md by make (flow/report.tcl) and compared with this committed copy\nby `make test` (tests/reports.sh); `make docs/cells.md` copies it here; do not edit.\n\n"
append o "| cell | width um | height um | sites | area um2 |\n|---|---|---|---|---|\n"
foreach c $cells {
    set fd [open $root/build/cells/$c/cell.lef]; set t [read $fd]; close $fd
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $t -> w h
    append o "| $c | [format %.2f $w] | [format %.2f $h] | [expr {round($w/$::tpl::site_w)}] | [format %.3f [expr {$w*$h}]] |\n"
}
set c dotaper_inv_hv_1
append o "\n## FO4 delay of $c after extraction (Magic C-parasitics)\n\n"
set rows ""
foreach k {typ slow} {
    lassign [spice::corner $k] lib vdd temp
    lassign [fo4 $c $root/build/cells/$c/pex.spice $k $root/build/cells/$c/fo4] hl lh
    append rows "| $k | $lib | $vdd | $temp | [format %.1f [expr {$hl*1e12}]] | [format %.1f [expr {$lh*1e12}]] | [format %.1f [expr {($hl+$lh)/2*1e12}]] |\n"
}
# the input ramp as the bench's own deck has it (PWL(0 0 t0 0 t1 VDD ...))
proc sp {x} {
    if {![regexp {^([0-9.eE+-]+)([fpnum]?)$} $x -> v u]} { error "spice number '$x'" }
    return [expr {$v*[dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $u]}]
}
set fd [open $root/build/cells/$c/fo4/fo4_typ.sp]; set deck [read $fd]; close $fd
if {![regexp {PWL\(0 0 (\S+) 0 (\S+) } $deck -> t0 t1]} { error "no input ramp in $root/build/cells/$c/fo4/fo4_typ.sp" }
append o "Bench (flow/fo4.tcl): [format %.0f [expr {([sp $t1]-[sp $t0])*1e12}]] ps ramp -> $c (shaping, loaded by four) -> DUT -> four $c, each loaded by four; 50 %-50 %.\n\n"
append o "| corner | model | VDD | T C | tpHL ps | tpLH ps | mean ps |\n|---|---|---|---|---|---|---|\n"
append o $rows
set fd [open $out w]; puts -nonewline $fd $o; close $fd
puts "wrote $out"
