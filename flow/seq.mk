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
