# indep/indep.mk: the independent Liberty bench (issue 23, indep/README.md). Included by the
# Makefile after char/char.mk and char/ls.mk (their Liberty file names).
#   build/indep/<corner>/<cell>.meas   one ngspice run of the cell at the corner (indep.tcl sim)
#   make indep                         every cell at every corner
#   bash tests/indep.sh                the checks (indep.tcl check), summary, docs page, CPU time
INDEP_CORNERS := typ slow fast
INDEP_LS      := $(filter dotaper_lsup_% dotaper_lsdn_%,$(CELLS))
INDEP_CELLS   := $(CELLS)
# what a measurement depends on: the simulation scripts (check.tcl and report.tcl judge, and run
# at every tests/indep.sh: a change there re-runs no simulation)
INDEP_SRC     := indep/indep.tcl indep/lib.tcl indep/deck.tcl indep/sim.tcl indep/seqsim.tcl flow/libread.tcl $(TPL)
# the Liberty a cell's sample points come from (the one the build makes)
INDEP_LIB      = $(if $(filter $(INDEP_LS),$(1)),$(filter build/lib/dotaper_ls_hv_$(2)_%,$(LS_LIBS)),$(filter build/lib/dotaper_hv_$(2)_%,$(CHAR_LIBS)))
INDEP_MEAS    := $(foreach k,$(INDEP_CORNERS),$(foreach c,$(INDEP_CELLS),build/indep/$(k)/$(c).meas))
.PHONY: indep
indep: $(INDEP_MEAS)
define INDEP_RULE
build/indep/$(2)/$(1).meas: $(B)/$(1)/pex.spice $(call INDEP_LIB,$(1),$(2)) $(INDEP_SRC) $(wildcard cells/$(1)/$(1).tt cells/$(1)/$(1).seq cells/$(1)/$(1).when)
	@rm -f $$@; mkdir -p $$(@D); tclsh indep/indep.tcl sim $(1) $(2) $$(@D) $(call INDEP_LIB,$(1),$(2)) > $$(@D)/$(1).log 2>&1 \
	  && mv $$(@D)/$(1).$(2).meas $$@ || (cat $$(@D)/$(1).log; exit 1)
endef
$(foreach k,$(INDEP_CORNERS),$(foreach c,$(INDEP_CELLS),$(eval $(call INDEP_RULE,$(c),$(k)))))
