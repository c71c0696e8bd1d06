# char/ls.mk: level shifters (issue 15). Included by the Makefile after its cell variables.
#   build/ls/<cell>/<corner>.dat   two ngspice runs per process corner/temperature (char/lscheck.tcl:
#                                  function/delay/sequencing; DC and settled leakage)
#   build/cells/<cell>/ls.ok       function, delay, sequencing and static-current check
#   build/lib/dotaper_ls_hv_<corner>.lib, build/lib/dotaper_ls_hv.v   views (char/lslib.tcl)
#   docs/levelshift.md             report and docs/datasheets/<cell>.md (char/lsreport.tcl)
LS_CELLS   := $(filter dotaper_lsup_% dotaper_lsdn_%,$(CELLS))
LS_CORNERS := $(shell tclsh char/lscheck.tcl corners)
LS_OK      := $(foreach c,$(LS_CELLS),$(B)/$(c)/ls.ok)
STAMPS     += $(LS_OK)
checks: $(LS_OK)
.PHONY: ls
define LS_CORNER_RULE
build/ls/%/$(1).dat: $(B)/%/pex.spice $(B)/%/lvs.ok char/lscheck.tcl flow/spice.tcl
	@rm -f $$@; mkdir -p $$(@D); tclsh char/lscheck.tcl run $$* $$< $(1) $$(@D) > $$(@D).$(1).log 2>&1 || (cat $$(@D).$(1).log; exit 1)
endef
$(foreach k,$(LS_CORNERS),$(eval $(call LS_CORNER_RULE,$(k))))
$(B)/%/ls.ok: $$(foreach k,$(LS_CORNERS),build/ls/$$*/$$(k).dat) char/lscheck.tcl
	@rm -f $@; tclsh char/lscheck.tcl check $* $(filter %.dat,$^) > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
ls: $(LS_OK)

# Liberty (3 corners) and Verilog; committed copies in lib/ (make ls-update)
LS_LCORNERS := typ slow fast
LS_LSC_typ  := tt_25
LS_LSC_slow := ss_125
LS_LSC_fast := ff_m40
LS_LIBS     := $(foreach k,$(LS_LCORNERS),build/lib/$(shell tclsh char/lslib.tcl libname $(k)).lib)
define LS_LIB_RULES
build/lslib/$(1)/%.dat: $(B)/%/pex.spice $(B)/%/lvs.ok $(B)/%/cell.lef char/lslib.tcl char/common.tcl flow/libread.tcl flow/spice.tcl $(TPL)
	@rm -f $$@; mkdir -p $$(@D); tclsh char/lslib.tcl bench $$* $$< $(1) $$(@D) > $$(@D)/$$*.log 2>&1 || (cat $$(@D)/$$*.log; exit 1)
build/lib/$(shell tclsh char/lslib.tcl libname $(1)).lib: $(foreach c,$(LS_CELLS),build/lslib/$(1)/$(c).dat build/ls/$(c)/$(LS_LSC_$(1)).dat $(B)/$(c)/cell.lef) char/lslib.tcl char/common.tcl
	@mkdir -p $$(@D); tclsh char/lslib.tcl lib $(1) $$@ $$(filter build/lslib/%,$$^) -- $$(filter build/ls/%,$$^)
endef
$(foreach k,$(LS_LCORNERS),$(eval $(call LS_LIB_RULES,$(k))))
build/lib/dotaper_ls_hv.v: $(foreach c,$(LS_CELLS),build/lslib/typ/$(c).dat) char/lslib.tcl
	@mkdir -p $(@D); tclsh char/lslib.tcl verilog $@ $(filter %.dat,$^)
LS_VIEWS := $(LS_LIBS) build/lib/dotaper_ls_hv.v
ls: $(LS_VIEWS) docs/levelshift.md
ls-update: $(LS_VIEWS)
	mkdir -p lib; cp $^ lib/
.PHONY: ls-update

# report: every number from the check runs and the typ Liberty bench
docs/levelshift.md: $(foreach c,$(LS_CELLS),$(foreach k,$(LS_CORNERS),build/ls/$(c)/$(k).dat)) $(LS_LIBS) $(foreach k,$(LS_LCORNERS),$(foreach c,$(LS_CELLS),build/lslib/$(k)/$(c).dat)) build/ls/vth.txt char/lsreport.tcl char/lscheck.tcl char/lslib.tcl
	@tclsh char/lsreport.tcl $@ $(LS_CELLS)
build/ls/vth.txt: char/lsvth.tcl flow/spice.tcl
	@mkdir -p $(@D); tclsh char/lsvth.tcl $@
