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
# The Verilog model (lib/dotaper_hv.v) against the C-extracted netlist (issue 37, flow/seqwalk.tcl):
# a seeded random walk of single-input steps at typ and slow (Icarus default / +define+DOTAPER_SLOW),
# and the cases of tests/fixtures/<case>/vectors.tsv with expected columns (SEQCASES: case:cell)
SEQCASES := c-dfsrbp-release:dotaper_dfsrbp_hv_1
WALK_OK  := $(foreach c,$(SEQCELLS),$(foreach k,$(SIMCORN),$(B)/$(c)/walk_$(k).ok)) \
            $(foreach p,$(SEQCASES),$(foreach k,$(SIMCORN),$(B)/$(word 2,$(subst :, ,$(p)))/case_$(word 1,$(subst :, ,$(p)))_$(k).ok))
STAMPS   += $(WALK_OK)
checks: $(WALK_OK)
WALK_DEPS = $(B)/%/pex.spice lib/dotaper_hv.v cells/%/$$*.seq flow/seqwalk.tcl char/seq.tcl char/common.tcl flow/spice.tcl $(TPL)
$(B)/%/walk_typ.ok: $(WALK_DEPS)
	@rm -f $@; tclsh flow/seqwalk.tcl $* $< typ lib/dotaper_hv.v $(@D)/walk > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
$(B)/%/walk_slow.ok: $(WALK_DEPS)
	@rm -f $@; tclsh flow/seqwalk.tcl $* $< slow lib/dotaper_hv.v $(@D)/walk > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
define SEQCASE_RULE
$(B)/$(2)/case_$(1)_$(3).ok: $(B)/$(2)/pex.spice lib/dotaper_hv.v tests/fixtures/$(1)/vectors.tsv cells/$(2)/$(2).seq flow/seqwalk.tcl char/seq.tcl char/common.tcl flow/spice.tcl $(TPL)
	@rm -f $$@; tclsh flow/seqwalk.tcl $(2) $$< $(3) lib/dotaper_hv.v $$(@D)/case_$(1) tests/fixtures/$(1)/vectors.tsv > $$@.log 2>&1; rc=$$$$?; cat $$@.log; [ $$$$rc = 0 ] && touch $$@
endef
$(foreach p,$(SEQCASES),$(foreach k,$(SIMCORN),$(eval $(call SEQCASE_RULE,$(word 1,$(subst :, ,$(p))),$(word 2,$(subst :, ,$(p))),$(k)))))
# Liberty-derived views of the sequential cells: the Verilog model reads the bench data
# (timing-check limits); Liberty and bench use char/seqbench.tcl, char/seqlib.tcl
$(foreach c,$(SEQCELLS),$(eval build/verilog/$(c).v: build/char/typ/$(c).dat build/char/slow/$(c).dat cells/$(c)/$(c).seq verilog/seqmodels.tcl))
$(foreach k,$(CHAR_CORNERS),$(foreach c,$(SEQCELLS),$(eval build/char/$(k)/$(c).dat: cells/$(c)/$(c).seq char/seq.tcl char/seqbench.tcl)))
$(foreach k,$(CHAR_CORNERS),$(foreach c,$(SEQCELLS),$(eval build/char/$(k)/$(c).lib: char/seqlib.tcl)))
