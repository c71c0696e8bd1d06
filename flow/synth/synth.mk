# flow/synth/synth.mk (issue 14): yosys maps ORFS's gcd onto the library, flip-flops by dfflibmap
# onto dotaper_dfrbp_hv_1: `abc -liberty` on our typ Liberty against the techmap
# baseline (mux2 + inverter + buffer), each proven equal to the RTL with our Verilog models.
#   make synth     build/synth/gcd_{abc,mux}.{v,stat}, equivalence stamps, docs/synth.md
SYN      := build/synth
SYN_SRC  := $(FLOW_HOME)/designs/src/gcd/gcd.v
SYN_LIB  := build/lib/$(call CHAR_LIBBASE,typ).lib
SYN_VLIB := build/lib/dotaper_hv.v

.PHONY: synth
synth: docs/synth.md

$(SYN)/gcd_%.v: $(SYN_LIB) flow/synth/map.tcl flow/synth/muxmap.v
	@mkdir -p $(@D)
	@MODE=$* SRC=$(SYN_SRC) TOP=gcd LIB=$(SYN_LIB) OUT=$@ MUXMAP=flow/synth/muxmap.v yosys -q -l $(SYN)/gcd_$*.log -c flow/synth/map.tcl > /dev/null 2>&1 || (echo "SYNTH gcd $*: FAIL (see $(SYN)/gcd_$*.log)"; rm -f $@; exit 1)
$(SYN)/gcd_%.equiv.ok: $(SYN)/gcd_%.v $(SYN_VLIB) flow/synth/equiv.tcl flow/synth/dffcoarse.v
	@rm -f $@; SRC=$(SYN_SRC) TOP=gcd NET=$< VLIB=$(SYN_VLIB) yosys -q -l $(SYN)/gcd_$*.equiv.log -c flow/synth/equiv.tcl > /dev/null 2>&1; rc=$$?; \
	  if [ $$rc = 0 ]; then echo "EQUIV gcd $*: proven"; touch $@; else echo "EQUIV gcd $*: FAIL (see $(SYN)/gcd_$*.equiv.log)"; exit 1; fi
docs/synth.md: $(SYN)/gcd_abc.equiv.ok $(SYN)/gcd_mux.equiv.ok flow/synth/report.tcl
	@tclsh flow/synth/report.tcl $@ $(SYN)/gcd_abc.stat $(SYN)/gcd_mux.stat
