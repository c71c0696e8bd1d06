# Dotaper block (issue 5): routed by OpenROAD on our SITE, signed off with the kit's decks.
# `make block` builds everything under build/block/ and writes build/docs/block.md (compared with
# the committed docs/block.md by tests/reports.sh; `make docs/block.md` copies it) and the run
# times of its steps, not compared, into build/block/times.md; any failing step fails the target.
# Included from the top Makefile (uses B and CELLS from it).
BLK     := build/block
BLK_V   := tests/cases/block/dotaper_block.v
BLK_TOP := dotaper_block
BLK_PLAT = $(FLOW_HOME)/platforms/ihp-sg13g2
BLK_TIME = @s=$$(date +%s.%N); trap 'echo "$(1) $$(echo "$$(date +%s.%N) - $$s" | bc)" >> $(BLK)/times' EXIT;
# every corner's core and level-shifter Liberty by name (the core .lib is made from its .gz: a
# wildcard at parse time would miss it on a clean clone)
BLK_LIBS := $(foreach k,typ slow fast,lib/$(call CHAR_LIBBASE,$(k)).lib lib/$(shell tclsh char/lslib.tcl libname $(k)).lib)

.PHONY: block
block: build/docs/block.md $(BLK)/block.png

$(BLK)/pnr.ok: $(BLK_V) flow/block/pnr.tcl flow/block/check_pl.tcl lib/dotaper_hv.lef $(TPL) $(wildcard cells/*/*.cdl)
	@mkdir -p $(BLK); rm -f $@
	$(call BLK_TIME,pnr) OUT=$(BLK) BLOCK_V=$(BLK_V) openroad -exit flow/block/pnr.tcl > $(BLK)/pnr.log 2>&1 || (tail -5 $(BLK)/pnr.log; exit 1)
	@grep -h "FACT route\|FACT tap" $(BLK)/pnr.log; touch $@
$(BLK)/block.gds: $(BLK)/pnr.ok flow/block/gds.py $(foreach c,$(CELLS),$(B)/$(c)/cell.gds)
	$(call BLK_TIME,gds) $(PY) flow/block/gds.py $(BLK_TOP) $(BLK)/block.def $@ $(BLK_PLAT)/lef/sg13g2_tech.lef lib/dotaper_hv.lef $(BLK_PLAT)/sg13g2.map $(foreach c,$(CELLS),$(B)/$(c)/cell.gds) > $(BLK)/gds.log 2>&1 || (cat $(BLK)/gds.log; exit 1)
$(BLK)/drc.ok: $(BLK)/block.gds flow/drc.py
	@rm -f $@; rm -rf $(BLK)/drc
	$(call BLK_TIME,drc) $(PY) flow/drc.py $(BLK_TOP) $< $(BLK)/drc > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
# Magic extraction of the merged GDS, read by netgen LVS and by the VDDL check
$(BLK)/mext/$(BLK_TOP)_lvs.spice: $(BLK)/block.gds flow/block/extract.tcl flow/block/metal_labels.py
	@rm -rf $(BLK)/mext; mkdir -p $(BLK)/mext
	$(call BLK_TIME,ext) GDS=$(CURDIR)/$< TOP=$(BLK_TOP) OUTDIR=$(CURDIR)/$(BLK)/mext $(MAGIC) flow/block/extract.tcl > $(BLK)/mext/log 2>&1 || (rm -f $@; exit 1)
	@[ -s $@ ] || (echo "extraction wrote no $@ (see $(BLK)/mext/log)"; exit 1)
$(BLK)/lvs_ref.cdl: $(BLK)/pnr.ok
	@cat $(BLK)/masters.cdl $(BLK)/block.cdl | grep -v '^\*\.BUS' > $@
$(BLK)/lvs.ok: $(BLK)/mext/$(BLK_TOP)_lvs.spice $(BLK)/lvs_ref.cdl flow/block/lvs.tcl
	@rm -f $@
	$(call BLK_TIME,lvs) tclsh flow/block/lvs.tcl $(BLK_TOP) $< $(BLK)/lvs_ref.cdl $(BLK)/lvs.rpt > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
# second supply (issue 15): every level shifter's VDDL pin on VDDL, nothing else on it, no short
$(BLK)/vddl.ok: $(BLK)/mext/$(BLK_TOP)_lvs.spice $(BLK)/lvs_ref.cdl flow/block/vddl.tcl
	@rm -f $@; tclsh flow/block/vddl.tcl $(BLK_TOP) $< $(BLK)/mext/$(BLK_TOP).ext $(BLK)/lvs_ref.cdl > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
# every cell of the library LEF in the routed block (issue 44, flow/block/cells.tcl)
$(BLK)/cells.ok: $(BLK)/pnr.ok flow/block/cells.tcl lib/dotaper_hv.lef
	@rm -f $@; tclsh flow/block/cells.tcl $(BLK)/block.def lib/dotaper_hv.lef cells > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
$(BLK)/sta.ok: $(BLK)/pnr.ok flow/block/sta.tcl flow/signoff.tcl spec/signoff.tsv $(BLK_LIBS)
	@rm -f $@
	$(call BLK_TIME,sta) OUT=$(BLK) openroad -exit flow/block/sta.tcl > $(BLK)/sta.log 2>&1; rc=$$?; grep -h "FACT\|STA" $(BLK)/sta.log; [ $$rc = 0 ] && touch $@
$(BLK)/block.png: $(BLK)/block.gds flow/layout_png.py
	$(call BLK_TIME,png) klayout -zz -r flow/layout_png.py -rd gds=$< -rd lyp=$(BLK_PLAT)/sg13g2.lyp -rd out=$@ > $(BLK)/png.log 2>&1 || (cat $(BLK)/png.log; exit 1)
build/docs/block.md: $(BLK)/drc.ok $(BLK)/lvs.ok $(BLK)/vddl.ok $(BLK)/sta.ok $(BLK)/block.png flow/block/report.tcl $(TPL)
	@mkdir -p $(@D); tclsh flow/block/report.tcl $(BLK) $@.tmp $(BLK)/times.md && mv $@.tmp $@ && echo "$@ written ($(BLK)/times.md: run times)"
