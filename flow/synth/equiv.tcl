# Equivalence of a mapped netlist (flow/synth/map.tcl) with its RTL: the netlist's Dotaper
# cells are replaced by their Verilog models (the library's dotaper_hv.v), both sides get the
# same flip-flop legalisation, and yosys proves them equal (miter, sat -tempinduct).
#   yosys -c flow/synth/equiv.tcl   env: SRC TOP NET VLIB
# Exits non-zero (sat -verify) when the induction fails.
yosys -import
foreach v {SRC TOP NET VLIB} { if {![info exists ::env($v)]} { puts stderr "equiv.tcl: $v not set"; exit 2 } }
read_verilog $::env(SRC)
synth -flatten -top $::env(TOP)
dfflegalize -cell {$_DFF_P_} 01
yosys rename $::env(TOP) gold
design -stash gold
# the models' specify blocks are read (-specify) and their timing cells dropped after flattening
read_verilog -specify $::env(VLIB)
read_verilog $::env(NET)
hierarchy -top $::env(TOP)
# write_verilog wrote the generic flip-flops as instances of \$_DFF_P_; make them the cell again
yosys {chtype -map \$_DFF_P_ $_DFF_P_}
flatten
delete {t:$specify2} {t:$specify3} {t:$specrule}
yosys proc
opt_clean
# the library flip-flop's asynchronous clear (tied inactive by the mapping) as synchronous logic:
# yosys's SAT has no model of an asynchronous flip-flop
async2sync
yosys rename $::env(TOP) gate
design -stash gate
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
# miter of the two (same inputs, outputs compared), proven by temporal induction from zero state
techmap -map [file dirname [info script]]/dffcoarse.v
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -tempinduct -set-init-zero -seq 1 miter
