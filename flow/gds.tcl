# Write GDS of one cell: magic -dnull -noconsole -rcfile $RC flow/gds.tcl  (env CELL, MAGDIR, OUT)
# Magic exits 0 whatever a script does: this one exits 1 with a line "GDS <cell>: ..." when the
# kit's technology is not loaded, the .mag is unreadable or the stream is not complete, and its
# last line "gds.tcl: wrote <cell>" is what the Makefile requires (with the ENDLIB check).
set cell $env(CELL)
proc fail {msg} { puts "GDS $::cell: $msg"; exit 1 }
if {[tech name] ne "ihp-sg13g2"} { fail "technology is '[tech name]', not ihp-sg13g2 (the kit's magicrc was not read)" }
if {![file readable $env(MAGDIR)/$cell.mag]} { fail "cannot read $env(MAGDIR)/$cell.mag" }
addpath $env(MAGDIR)
load $cell -silent
select top cell
file delete -force $env(OUT)
gds write $env(OUT)
# a complete stream is not empty and ends with the ENDLIB record (00 04 04 00)
if {![file exists $env(OUT)] || [file size $env(OUT)] < 4} { fail "$env(OUT) not written or empty" }
set f [open $env(OUT) rb]; seek $f -4 end; set t [read $f 4]; close $f
if {$t ne "\x00\x04\x04\x00"} { fail "$env(OUT) does not end with ENDLIB (incomplete)" }
puts "gds.tcl: wrote $cell"
quit -noprompt
