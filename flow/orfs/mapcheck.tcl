# Latch and clock-gate maps of the ORFS platform: maps tests/cases/orfs/maps/latches.v with
# cells_latch.v and cells_clkgate.v (OPENROAD_CLKGATE defined) and checks every port against
# the cell's definition: the Liberty when it has the cell, else the stub pin list.
#   yosys -c flow/orfs/mapcheck.tcl   env: LIB (typ Liberty), PLAT (flow/orfs), CASE (dir)
yosys -import
set lib $::env(LIB); set f [open $lib]; set txt [read $f]; close $f
foreach c {dotaper_dlhq_hv_1 dotaper_dlclkp_hv_1} {
    if {[regexp "cell *\\( *$c *\\)" $txt]} { set src($c) liberty } else { set src($c) stub }
    # issue 52: the stub stands in only for a cell the library does not have; a Liberty that lacks
    # a cell of cells/ is short, not a library without it
    if {$src($c) eq "stub" && [file isdirectory cells/$c]} { error "MAPCHECK FAIL: $lib lacks $c, a cell of the library (cells/$c)" }
}
read_liberty -lib $lib
if {$src(dotaper_dlhq_hv_1) eq "stub" || $src(dotaper_dlclkp_hv_1) eq "stub"} {
    # only the stubs of cells the Liberty lacks
    read_verilog -lib $::env(CASE)/stubs.v
    foreach c {dotaper_dlhq_hv_1 dotaper_dlclkp_hv_1} {
        if {$src($c) eq "liberty"} { error "stub and Liberty both define $c" }
    }
}
verilog_defaults -add -DOPENROAD_CLKGATE
read_verilog $::env(PLAT)/cells_clkgate.v
read_verilog $::env(CASE)/latches.v
hierarchy -check -top latches
yosys proc
yosys flatten
# generic cells first ($_DLATCH_P_/N_), as ORFS's synth has them before its latch map
yosys techmap
opt
techmap -map $::env(PLAT)/cells_latch.v
opt_clean
hierarchy -check -top latches
select -assert-count 2 t:dotaper_dlhq_hv_1
select -assert-count 1 t:dotaper_dlclkp_hv_1
select -assert-none {t:$_DLATCH_*}
puts "MAPCHECK PASS: 2 latches -> dotaper_dlhq_hv_1 ($src(dotaper_dlhq_hv_1)), clock gate -> dotaper_dlclkp_hv_1 ($src(dotaper_dlclkp_hv_1))"
