# flow/orfs/orfs.mk (issue 14): OpenROAD-flow-scripts on the Dotaper platform.
#   make orfs                     platform, then ORFS synth..finish of tests/cases/orfs/$(ORFS_DESIGN),
#                                 platform check, kit DRC and netgen LVS of the routed GDS,
#                                 routed netlist proven equal to the RTL (yosys)
#   make gcd                      ORFS's gcd with the sign-off of flow/orfs/gcd.mk; its report must equal docs/gcd.md
# The platform is built under build/orfs/platform/ from committed sources (flow/orfs/), the
# row template, our LEF/Liberty/GDS and the kit files ORFS's ihp-sg13g2 platform holds.
# Included from the top Makefile (uses B, CELLS, PY, MAGIC, TPL from it).
ORFS        := build/orfs
ORFS_PLAT   := $(ORFS)/platform
ORFS_KIT    := $(FLOW_HOME)/platforms/ihp-sg13g2
ORFS_DESIGN ?= cmp8
ORFS_CORES  ?= 2
ORFS_SRC    := flow/orfs/config.mk flow/orfs/make_tracks.tcl flow/orfs/tapcell.tcl flow/orfs/pdn.tcl \
               flow/orfs/fastroute.tcl flow/orfs/cells_latch.v flow/orfs/cells_clkgate.v
ORFS_KITF   := lef/sg13g2_tech.lef sg13g2.lyt sg13g2.map sg13g2.lyp rcx_patterns.rules setRC.tcl
ORFS_LIBS   := $(LIB_COMMITTED)
ORFS_GDS    := $(foreach c,$(CELLS),$(B)/$(c)/cell.gds)
# one ORFS run: design config, platform dir and work dir (ORFS's own make, isolated from ours)
ORFS_RUN     = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
               DESIGN_CONFIG=$(CURDIR)/tests/cases/orfs/$(1)/config.mk PLATFORM_DIR=$(CURDIR)/$(2) \
               WORK_HOME=$(CURDIR)/$(ORFS)/$(1) NUM_CORES=$(ORFS_CORES)
ORFS_RES     = $(ORFS)/$(1)/results/dotaper_hv/$(1)/base
# wall, user and system seconds of one command, appended to $(1) (flow/orfs/gcdreport.tcl sums them)
ORFS_TIME    = /usr/bin/time -a -f "%e %U %S" -o $(1)
# the design's RTL as its config names it (ORFS's own make prints it)
ORFS_SRCV    = $$($(call ORFS_RUN,$(1),$(ORFS_PLAT)) print-VERILOG_FILES 2>/dev/null | sed -n 's/^VERILOG_FILES: //p')

.PHONY: orfs orfs-platform
orfs: $(ORFS)/$(ORFS_DESIGN)/signoff.ok
orfs-platform: $(ORFS_PLAT)/platform.ok

# the platform directory (ORFS reads it; nothing in it is committed)
$(ORFS_PLAT)/platform.ok: $(ORFS_SRC) flow/orfs/tplmk.tcl $(TPL) lib/dotaper_hv.lef $(ORFS_LIBS) $(ORFS_GDS)
	@rm -rf $(@D); mkdir -p $(@D)/lef $(@D)/lib $(@D)/gds
	@cp $(ORFS_SRC) $(@D)/ && cp $(TPL) $(@D)/template.tcl && tclsh flow/orfs/tplmk.tcl $(TPL) $(@D)/template.mk
	@for f in $(ORFS_KITF); do cp $(ORFS_KIT)/$$f $(@D)/$$f || exit 1; done
	@# ORFS looks for the layer map under $$FLOW_HOME/platforms/$$PLATFORM: name ours in the tech file
	@sed -i 's#<map-file>sg13g2.map</map-file>#<map-file>$(CURDIR)/$(@D)/sg13g2.map</map-file>#' $(@D)/sg13g2.lyt
	@grep -q '<map-file>$(CURDIR)/$(@D)/sg13g2.map</map-file>' $(@D)/sg13g2.lyt || (echo "ORFS platform: no map-file in sg13g2.lyt"; exit 1)
	@cp lib/dotaper_hv.lef $(@D)/lef/ && cp $(ORFS_LIBS) $(@D)/lib/
	@for c in $(CELLS); do cp $(B)/$$c/cell.gds $(@D)/gds/$$c.gds || exit 1; done
	@touch $@

# ORFS synth -> floorplan -> place -> cts -> route -> finish (6_final.gds merged with our GDS)
$(ORFS)/%/orfs.ok: $(ORFS_PLAT)/platform.ok tests/cases/orfs/%/config.mk $$(wildcard tests/cases/orfs/$$*/*.v tests/cases/orfs/$$*/*.sdc)
	@rm -f $@ $@.time; rm -rf $(ORFS)/$*/results $(ORFS)/$*/logs $(ORFS)/$*/objects $(ORFS)/$*/reports; mkdir -p $(@D)
	@s=$$(date +%s); $(call ORFS_TIME,$@.time) $(call ORFS_RUN,$*,$(ORFS_PLAT)) finish > $(@D)/orfs.log 2>&1; rc=$$?; \
	  a=$$(grep -h "^Design area" $(ORFS)/$*/logs/dotaper_hv/$*/base/6_report.log 2>/dev/null | tail -n 1); \
	  echo "ORFS $*: rc=$$rc in $$(( $$(date +%s) - s )) s; $$a (log $(@D)/orfs.log)" | tee $(@D)/orfs.run.log; \
	  if [ $$rc = 0 ] && [ -s $(call ORFS_RES,$*)/6_final.gds ]; then touch $@; else tail -n 20 $(@D)/orfs.log; exit 1; fi

# parasitics per sign-off corner and OpenSTA at the sign-off spec's corners (issue 49; flow/signoff.tcl):
# OpenRCX on the routed database with the kit's rule set paired with each corner (flow/orfs/rcx.tcl),
# then flow/orfs/sta.tcl in spec mode on the routed netlist and the SDC ORFS wrote (6_final.sdc):
# setup at check.setup and hold at check.hold corners; it records what it used (sta/signoff.rec)
$(ORFS)/%/rcx.ok: $(ORFS)/%/orfs.ok flow/orfs/rcx.tcl flow/signoff.tcl spec/signoff.tsv $(ORFS_LIBS)
	@rm -f $@ $@.time; rm -rf $(@D)/rcx; ODB=$(call ORFS_RES,$*)/6_final.odb OUT=$(@D)/rcx $(call ORFS_TIME,$@.time) openroad -exit -no_init flow/orfs/rcx.tcl > $@.log 2>&1; rc=$$?; \
	  grep -h "^RCX" $@.log; [ $$rc = 0 ] && grep -q "^RCX done" $@.log && touch $@
$(ORFS)/%/sta.ok: $(ORFS)/%/rcx.ok flow/orfs/sta.tcl flow/signoff.tcl spec/signoff.tsv $(ORFS_LIBS)
	@rm -f $@ $@.time; rm -rf $(@D)/sta
	@NET=$(call ORFS_RES,$*)/6_final.v SPEFS="$$(cat $(@D)/rcx/spefs.txt)" SDC=$(call ORFS_RES,$*)/6_final.sdc TOP=$* OUT=$(@D)/sta \
	  $(call ORFS_TIME,$@.time) sta -no_init -no_splash -exit flow/orfs/sta.tcl > $@.log 2>&1; rc=$$?; \
	  grep -h "^STA" $@.log; [ $$rc = 0 ] && grep -q "^STA done" $@.log && touch $@

# the SDC ORFS wrote and the sign-off STA's record against the sign-off spec (flow/signoff.tcl check;
# rows that cannot be met, a corner without a Liberty, are printed UNMET and do not fail here)
$(ORFS)/%/spec.ok: $(ORFS)/%/sta.ok flow/signoff.tcl spec/signoff.tsv
	@rm -f $@; tclsh flow/signoff.tcl check $* $(call ORFS_RES,$*)/6_final.sdc $(@D)/sta/signoff.rec > $@.log 2>&1; rc=$$?; \
	  grep -v '^PASS' $@.log; [ $$rc = 0 ] && touch $@

# platform check on the routed database: tracks, site, rows and taps against the template
$(ORFS)/%/plat.ok: $(ORFS)/%/orfs.ok flow/orfs/platcheck.tcl $(TPL)
	@rm -f $@ $@.time; ODB=$(call ORFS_RES,$*)/6_final.odb TOP=$* TPL=$(TPL) $(call ORFS_TIME,$@.time) openroad -exit -no_init flow/orfs/platcheck.tcl > $@.log 2>&1; rc=$$?; \
	  grep -h "^PLATCHECK" $@.log; [ $$rc = 0 ] && touch $@
# kit DRC of the merged GDS (flow/drc.py: every deck completed, zero items)
$(ORFS)/%/drc.ok: $(ORFS)/%/orfs.ok flow/drc.py
	@rm -f $@ $@.time; rm -rf $(@D)/drc; $(call ORFS_TIME,$@.time) $(PY) flow/drc.py $* $(call ORFS_RES,$*)/6_final.gds $(@D)/drc > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
# the routed netlist as CDL (OpenROAD write_cdl from 6_final.odb, masters = our hand-written
# cell schematics): the reference of both LVS
$(ORFS)/%/lvs_ref.cdl: $(ORFS)/%/orfs.ok flow/orfs/cdl.tcl $(wildcard cells/*/*.cdl)
	@rm -f $@.time; ODB=$(call ORFS_RES,$*)/6_final.odb OUT=$(@D) $(call ORFS_TIME,$@.time) openroad -exit -no_init flow/orfs/cdl.tcl > $(@D)/cdl.log 2>&1 || (tail -3 $(@D)/cdl.log; exit 1)
	@cat $(@D)/masters.cdl $(@D)/routed.cdl | grep -v '^\*\.BUS' > $@
# LVS: Magic extraction of the merged GDS (physical ties only) against the routed netlist (netgen)
$(ORFS)/%/lvs.ok: $(ORFS)/%/lvs_ref.cdl flow/block/extract.tcl flow/block/lvs.tcl
	@rm -f $@ $@.time; rm -rf $(@D)/mext; mkdir -p $(@D)/mext
	@GDS=$(CURDIR)/$(call ORFS_RES,$*)/6_final.gds TOP=$* OUTDIR=$(CURDIR)/$(@D)/mext $(call ORFS_TIME,$@.time) $(MAGIC) flow/block/extract.tcl > $(@D)/mext/log 2>&1 || (tail -3 $(@D)/mext/log; exit 1)
	@$(call ORFS_TIME,$@.time) tclsh flow/block/lvs.tcl $* $(@D)/mext/$*_lvs.spice $< $(@D)/lvs.rpt > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
# LVS with the kit's KLayout deck (run_lvs.py, flat, top ports compared; flow/klvs.py block) on
# the merged GDS against the same routed netlist
$(ORFS)/%/klvs.ok: $(ORFS)/%/lvs_ref.cdl flow/klvs.py
	@rm -f $@ $@.time; rm -rf $(@D)/klvs
	@$(call ORFS_TIME,$@.time) $(PY) flow/klvs.py block $* $(call ORFS_RES,$*)/6_final.gds $< $(@D)/klvs > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
# the routed netlist equals the RTL (our Verilog models, yosys miter; flow/synth/equiv.tcl)
$(ORFS)/%/equiv.ok: $(ORFS)/%/orfs.ok lib/dotaper_hv.v flow/synth/equiv.tcl flow/synth/dffcoarse.v
	@rm -f $@ $@.time; SRC="$(call ORFS_SRCV,$*)" TOP=$* NET=$(call ORFS_RES,$*)/6_final.v VLIB=lib/dotaper_hv.v \
	  $(call ORFS_TIME,$@.time) yosys -q -l $(@D)/equiv.log -c flow/synth/equiv.tcl > /dev/null 2>&1; rc=$$?; \
	  if [ $$rc = 0 ]; then echo "EQUIV $*: routed netlist equals the RTL (yosys miter, our Verilog models)" | tee $@.log; touch $@; else echo "EQUIV $*: FAIL (see $(@D)/equiv.log)" | tee $@.log; exit 1; fi
$(ORFS)/%/signoff.ok: $(ORFS)/%/plat.ok $(ORFS)/%/drc.ok $(ORFS)/%/lvs.ok $(ORFS)/%/equiv.ok
	@touch $@
