# Write GDS of one cell: magic -dnull -noconsole -rcfile $RC flow/gds.tcl  (env CELL, MAGDIR, OUT)
set cell $env(CELL)
addpath $env(MAGDIR)
load $cell -silent
select top cell
gds write $env(OUT)
quit -noprompt
