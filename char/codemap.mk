# char/codemap.mk: code map of the programmable delay cells (cells with a .when file):
# ngspice on the extracted netlist per code vs the Verilog model (char/codemap.tcl),
# and the glitch check on code changes. Included by the Makefile after char/char.mk.
#   build/codemap/<cell>_<corner>.dat   ngspice delays per code (datasheet code map)
#   build/codemap/<cell>_<corner>.ok    Verilog vs ngspice within 5 %, 12 % code step
#   build/codemap/glitch_<cell>_<corner>.ok
CM_CELLS := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.when)))
CM_CORNERS := typ slow
CM_OK := $(foreach c,$(CM_CELLS),$(foreach k,$(CM_CORNERS),build/codemap/$(c)_$(k).ok build/codemap/glitch_$(c)_$(k).ok))
.PHONY: codemap

define CM_RULES
build/codemap/%_$(1).dat: $(B)/%/pex.spice $(B)/%/lvs.ok char/codemap.tcl $(CHAR_COMMON)
	@mkdir -p $$(@D); tclsh char/codemap.tcl measure $$* $(1) $$< $$(@D) > $$(@D)/$$*_$(1).dat.log 2>&1 || (cat $$(@D)/$$*_$(1).dat.log; exit 1)
build/codemap/%_$(1).ok: build/codemap/%_$(1).dat build/lib/dotaper_hv.v char/codemap.tcl
	@rm -f $$@; tclsh char/codemap.tcl check $$* $(1) $$< build/lib/dotaper_hv.v $$(@D)/v > $$@.log 2>&1; rc=$$$$?; cat $$@.log; [ $$$$rc = 0 ] && touch $$@
build/codemap/glitch_%_$(1).ok: build/codemap/%_$(1).dat $(B)/%/pex.spice char/codemap.tcl
	@rm -f $$@; tclsh char/codemap.tcl glitch $$* $(1) $(B)/$$*/pex.spice $$(@D) > $$@.log 2>&1; rc=$$$$?; cat $$@.log; [ $$$$rc = 0 ] && touch $$@
endef
$(foreach k,$(CM_CORNERS),$(eval $(call CM_RULES,$(k))))
codemap: $(CM_OK)
# the datasheets carry the code map
datasheet-inputs: $(foreach c,$(CM_CELLS),$(foreach k,$(CM_CORNERS),build/codemap/$(c)_$(k).dat build/codemap/glitch_$(c)_$(k).ok))
