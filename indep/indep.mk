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
# (issue 40) a measurement whose key (indep/cache.tcl: netlist, Liberty, scripts, the cell's files)
# matches indep/cache/<corner>.meas.gz is taken from there; any other is simulated
define INDEP_RULE
build/indep/$(2)/$(1).meas: $(B)/$(1)/pex.spice $(call INDEP_LIB,$(1),$(2)) $(INDEP_SRC) $(wildcard cells/$(1)/$(1).tt cells/$(1)/$(1).seq cells/$(1)/$(1).when) $(wildcard indep/cache/$(2).meas.gz) indep/cache.tcl
	@rm -f $$@; mkdir -p $$(@D); tclsh indep/cache.tcl get $(2) $(1) $(call INDEP_LIB,$(1),$(2)) $$@ > $$(@D)/$(1).log 2>&1 \
	  || { tclsh indep/indep.tcl sim $(1) $(2) $$(@D) $(call INDEP_LIB,$(1),$(2)) > $$(@D)/$(1).log 2>&1 \
	  && mv $$(@D)/$(1).$(2).meas $$@ || (cat $$(@D)/$(1).log; exit 1); }
endef
$(foreach k,$(INDEP_CORNERS),$(foreach c,$(INDEP_CELLS),$(eval $(call INDEP_RULE,$(c),$(k)))))
# the cache: written by `make indep-update` from build/indep (every measurement made or taken under
# the current key), checked fresh by build/indep/cache_<corner>.ok (a stale entry only costs CI time,
# but fails here naming the cells), and proven reproducible by re-simulating INDEP_REPRO (cell:corner)
# and comparing every measurement line with the cache (build/indep/repro/<cell>_<corner>.ok)
INDEP_PAIRS    = $(foreach c,$(INDEP_CELLS),$(c)=$(call INDEP_LIB,$(c),$(1)))
.PHONY: indep-update
indep-update: $(INDEP_MEAS)
	@mkdir -p indep/cache; $(foreach k,$(INDEP_CORNERS),tclsh indep/cache.tcl put $(k) indep/cache/$(k).meas.gz $(call INDEP_PAIRS,$(k)) &&) true
INDEP_CACHE_OK := $(foreach k,$(INDEP_CORNERS),build/indep/cache_$(k).ok)
build/indep/cache_%.ok: indep/cache/%.meas.gz indep/cache.tcl $(INDEP_SRC) $(foreach c,$(INDEP_CELLS),$(B)/$(c)/pex.spice) $(CHAR_LIBS) $(LS_LIBS)
	@rm -f $@; mkdir -p $(@D); tclsh indep/cache.tcl check $* $(call INDEP_PAIRS,$*) > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
INDEP_REPRO    := dotaper_inv_hv_1:typ dotaper_nand2_hv_1:slow dotaper_dlhq_hv_1:fast
INDEP_REPRO_OK := $(foreach p,$(INDEP_REPRO),build/indep/repro/$(subst :,_,$(p)).ok)
define INDEP_REPRO_RULE
build/indep/repro/$(1)_$(2).ok: $(B)/$(1)/pex.spice $(call INDEP_LIB,$(1),$(2)) $(INDEP_SRC) indep/cache/$(2).meas.gz indep/cache.tcl indep/repro.sh
	@rm -f $$@; mkdir -p $$(@D); bash indep/repro.sh $(1) $(2) $(call INDEP_LIB,$(1),$(2)) $$(@D)/$(1)_$(2) > $$@.log 2>&1; rc=$$$$?; cat $$@.log; [ $$$$rc = 0 ] && touch $$@
endef
$(foreach p,$(INDEP_REPRO),$(eval $(call INDEP_REPRO_RULE,$(word 1,$(subst :, ,$(p))),$(word 2,$(subst :, ,$(p))))))
STAMPS += $(INDEP_CACHE_OK) $(INDEP_REPRO_OK)
