# char/ls.mk: level shifters (issue 15). Included by the Makefile after its cell variables.
#   build/ls/<cell>/<corner>.dat   one ngspice run per process corner/temperature (char/lscheck.tcl)
#   build/cells/<cell>/ls.ok       function, delay, sequencing and static-current check
#   build/lib/dotaper_ls_hv_<corner>.lib, build/lib/dotaper_ls_hv.v   views (char/lslib.tcl)
#   docs/levelshift.md             report (char/lsreport.tcl)
LS_CELLS   := $(filter dotaper_lsup_% dotaper_lsdn_%,$(CELLS))
LS_CORNERS := $(shell tclsh char/lscheck.tcl corners)
LS_OK      := $(foreach c,$(LS_CELLS),$(B)/$(c)/ls.ok)
STAMPS     += $(LS_OK)
checks: $(LS_OK)
.PHONY: ls
define LS_CORNER_RULE
build/ls/%/$(1).dat: $(B)/%/pex.spice $(B)/%/lvs.ok char/lscheck.tcl flow/spice.tcl
	@rm -f $$@; tclsh char/lscheck.tcl run $$* $$< $(1) $$(@D) > $$(@D).$(1).log 2>&1 || (cat $$(@D).$(1).log; exit 1)
endef
$(foreach k,$(LS_CORNERS),$(eval $(call LS_CORNER_RULE,$(k))))
$(B)/%/ls.ok: $$(foreach k,$(LS_CORNERS),build/ls/$$*/$$(k).dat) char/lscheck.tcl
	@rm -f $@; tclsh char/lscheck.tcl check $* $(filter %.dat,$^) > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
ls: $(LS_OK)
