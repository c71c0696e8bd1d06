# char/family.mk: buffer taper and delay-family checks (issue 13; char/family.tcl).
# Included by the Makefile after its cell variables.
#   build/family/<corner>.dat      ngspice on the extracted buffers, delay cells, inv_hv_1
#   build/family/ref_<corner>.dat  the first release's delay cells, regenerated from their
#                                  generator calls (tests/cases/family/ref_dly.txt)
#   build/family/<corner>.ok       the checks (PASS/FAIL lines in the .ok.log)
#   docs/family.md                 the report
FAM_CORNERS := typ slow
FAM_CELLS := dotaper_inv_hv_1 $(filter dotaper_buf_hv_% dotaper_dly_hv_% dotaper_dlygate_hv%,$(CELLS))
FAM_REFS  := $(shell awk '{print $$1}' tests/cases/family/ref_dly.txt)
FAM_REFPEX := $(foreach c,$(FAM_REFS),build/family/ref/$(c)/$(c)_pex.spice)
.PHONY: family

build/family/ref/%_pex.spice: tests/cases/family/ref_dly.txt layout/gen.tcl layout/cells.tcl flow/extract.tcl
	@c=$(notdir $*); d=build/family/ref/$$c; rm -rf $$d; mkdir -p $$d; \
	  SPEC="$$(grep "^$$c " $<)" CELLS=$$c MAGOUT=$(CURDIR)/$$d/mag $(MAGIC) layout/gen.tcl > $$d/gen.log 2>&1 && \
	  CELL=$$c MAGDIR=$(CURDIR)/$$d/mag/$$c OUTDIR=$$d $(MAGIC) flow/extract.tcl > $$d/ext.log 2>&1 && [ -s $$d/$${c}_pex.spice ] \
	  || { echo "FAIL family reference $$c: not generated (see $$d)"; exit 1; }
define FAM_RULES
build/family/ref_$(1).dat: $(FAM_REFPEX) char/family.tcl $(CHAR_COMMON)
	@mkdir -p $$(@D); tclsh char/family.tcl measure $(1) $$@ $(foreach c,$(FAM_REFS),$(c)=build/family/ref/$(c)/$(c)_pex.spice) > $$@.log 2>&1 || (cat $$@.log; exit 1)
build/family/$(1).dat: $(foreach c,$(FAM_CELLS),$(B)/$(c)/pex.spice $(B)/$(c)/lvs.ok) char/family.tcl $(CHAR_COMMON)
	@mkdir -p $$(@D); tclsh char/family.tcl measure $(1) $$@ $(FAM_CELLS) > $$@.log 2>&1 || (cat $$@.log; exit 1)
build/family/$(1).ok: build/family/$(1).dat build/family/ref_$(1).dat
	@rm -f $$@; tclsh char/family.tcl check $(1) $$< build/family/ref_$(1).dat > $$@.log 2>&1; rc=$$$$?; cat $$@.log; [ $$$$rc = 0 ] && touch $$@
endef
$(foreach k,$(FAM_CORNERS),$(eval $(call FAM_RULES,$(k))))
family: $(foreach k,$(FAM_CORNERS),build/family/$(k).ok)
docs/family.md: $(foreach k,$(FAM_CORNERS),build/family/$(k).dat build/family/ref_$(k).dat) char/family.tcl
	@tclsh char/family.tcl report $@ build/family/typ.dat build/family/slow.dat build/family/ref_typ.dat build/family/ref_slow.dat
all: docs/family.md
