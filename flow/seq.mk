# Sequential cells (issue 14): post-extraction clocked-sequence check at typ and slow
# (flow/seqcheck.tcl, steps from char/seq.tcl) of every cell with a cells/<cell>/<cell>.seq.
SEQCELLS := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.seq)))
SEQ_OK   := $(foreach c,$(SEQCELLS),$(foreach k,$(SIMCORN),$(B)/$(c)/seq_$(k).ok))
STAMPS   += $(SEQ_OK)
checks: $(SEQ_OK)
$(B)/%/seq_typ.ok: $(B)/%/pex.spice cells/%/$$*.seq flow/seqcheck.tcl char/seq.tcl char/common.tcl flow/spice.tcl $(TPL)
	@rm -f $@; tclsh flow/seqcheck.tcl $* $< typ $(@D)/seq > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
$(B)/%/seq_slow.ok: $(B)/%/pex.spice cells/%/$$*.seq flow/seqcheck.tcl char/seq.tcl char/common.tcl flow/spice.tcl $(TPL)
	@rm -f $@; tclsh flow/seqcheck.tcl $* $< slow $(@D)/seq > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
# Liberty-derived views of the sequential cells: the Verilog model reads the bench data
# (timing-check limits); Liberty and bench use char/seqbench.tcl, char/seqlib.tcl
$(foreach c,$(SEQCELLS),$(eval build/verilog/$(c).v: build/char/typ/$(c).dat build/char/slow/$(c).dat cells/$(c)/$(c).seq verilog/seqmodels.tcl))
$(foreach k,$(CHAR_CORNERS),$(foreach c,$(SEQCELLS),$(eval build/char/$(k)/$(c).dat: cells/$(c)/$(c).seq char/seq.tcl char/seqbench.tcl)))
$(foreach k,$(CHAR_CORNERS),$(foreach c,$(SEQCELLS),$(eval build/char/$(k)/$(c).lib: char/seqlib.tcl)))
