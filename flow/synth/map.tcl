# Dotaper synthesis check (issue 14): map a design onto the library with yosys.
#   yosys -c flow/synth/map.tcl   env: MODE (abc|mux) SRC TOP LIB OUT [MUXMAP]
# Both modes: synth -flatten, then every flip-flop becomes a plain $_DFF_P_ (enables and
# synchronous resets turn into logic), mapped by dfflibmap onto the library's flip-flop
# (dotaper_dfrbp_hv_1, its RESET_B tied inactive through a tie cell).
#   abc: the combinational logic through `abc -liberty` on our Liberty, constants to tie cells.
#   mux: the techmap baseline: `abc -g AND,OR,XOR,MUX` mapped by MUXMAP (gates as muxes)
#        onto dotaper_mux2_hv / dotaper_inv_hv_1 / dotaper_buf_hv_1.
# Writes OUT (netlist) and OUT's stem .stat (yosys stat -liberty).
yosys -import
foreach v {MODE SRC TOP LIB OUT} { if {![info exists ::env($v)]} { puts stderr "map.tcl: $v not set"; exit 2 } }
set mode $::env(MODE); set lib $::env(LIB); set out $::env(OUT)
read_verilog $::env(SRC)
synth -flatten -top $::env(TOP)
dfflegalize -cell {$_DFF_P_} 01
opt_clean
read_liberty -lib $lib
dfflibmap -liberty $lib
if {$mode eq "abc"} {
    abc -liberty $lib
} elseif {$mode eq "mux"} {
    abc -g AND,OR,XOR,MUX
    techmap -map $::env(MUXMAP)
} else { puts stderr "map.tcl: MODE must be abc or mux"; exit 2 }
hilomap -singleton -hicell dotaper_tiehi_hv HI -locell dotaper_tielo_hv LO
opt_clean -purge
tee -o [file rootname $out].stat stat -liberty $lib
write_verilog -noattr -noexpr $out
