# LEF of one cell from magic (pins only; the rest of each net becomes OBS).
# env: CELL, MAGDIR, OUT
set cell $env(CELL)
addpath $env(MAGDIR)
load $cell -silent
select top cell
lef write $env(OUT) -pinonly
quit -noprompt
