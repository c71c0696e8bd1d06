# LEF of one cell from magic (pins only; the rest of each net becomes OBS).
# env: CELL, MAGDIR, OUT
# Magic exits 0 whatever a script does: this one exits 1 with a line "LEF <cell>: ..." when the
# kit's technology is not loaded, the .mag is unreadable or the LEF is not complete, and its last
# line "lef.tcl: wrote <cell>" is what the Makefile requires.
set cell $env(CELL)
proc fail {msg} { puts "LEF $::cell: $msg"; exit 1 }
if {[tech name] ne "ihp-sg13g2"} { fail "technology is '[tech name]', not ihp-sg13g2 (the kit's magicrc was not read)" }
if {![file readable $env(MAGDIR)/$cell.mag]} { fail "cannot read $env(MAGDIR)/$cell.mag" }
addpath $env(MAGDIR)
load $cell -silent
select top cell
file delete -force $env(OUT)
lef write $env(OUT) -pinonly
# complete: the cell's MACRO, its END, and END LIBRARY
if {![file readable $env(OUT)]} { fail "$env(OUT) not written" }
set f [open $env(OUT)]; set t [read $f]; close $f
if {![regexp -line "^MACRO $cell\$" $t] || ![regexp -line "^END $cell\$" $t] || ![regexp -line {^END LIBRARY\s*$} $t]} {
    fail "$env(OUT) incomplete (no MACRO $cell ... END $cell ... END LIBRARY)"
}
puts "lef.tcl: wrote $cell"
quit -noprompt
