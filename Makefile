# Dotaper: per-cell sign-off pipeline. Every view is built under build/ from the
# committed .mag (layout) and .cdl (schematic) of each cell in cells/<name>/.
SHELL   := /bin/bash
# the kit, ORFS and the tools, checked once before anything is built (flow/kitcheck.sh, ~15 ms):
# one line naming what is missing, exit 2 (make's own $(error)); not for clean and print goals
KIT_FREE := clean shared-sync print-%
ifneq ($(filter-out $(KIT_FREE),$(or $(MAKECMDGOALS),all)),)
KIT_ERR := $(shell bash $(dir $(lastword $(MAKEFILE_LIST)))flow/kitcheck.sh 2>&1)
ifneq ($(KIT_ERR),)
$(error $(KIT_ERR))
endif
endif
RC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(RC)
PY      := $(PYTHON_EXE)
B       := build/cells
CELLS   := $(notdir $(wildcard cells/*))
LOGIC   := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.tt)))
TAP     := $(filter %_tap_hv,$(CELLS))
FILL    := $(filter dotaper_fill_hv_%,$(CELLS))
DECAP   := $(filter dotaper_decap_hv_%,$(CELLS))
SIMCORN := typ slow
# a decap states its capacitance for every Liberty corner (cells/<cell>/<cell>.decap): checked at each
DECAPCORN := typ slow fast
TPL     := tech/template.tcl

# what each cell must pass
STAMPS  := $(foreach c,$(CELLS),$(B)/$(c)/drc.ok $(B)/$(c)/lvs.ok $(B)/$(c)/cell.lef) \
           $(foreach c,$(LOGIC),$(foreach k,$(SIMCORN),$(B)/$(c)/sim_$(k).ok)) \
           $(foreach c,$(FILL),$(foreach k,$(SIMCORN),$(B)/$(c)/dc_$(k).ok)) \
           $(foreach c,$(DECAP),$(foreach k,$(DECAPCORN),$(B)/$(c)/dc_$(k).ok)) \
           $(foreach c,$(TAP),$(B)/$(c)/tapcheck.ok)

.PHONY: pngs all cells checks layouts clean test lib-update shared-sync print-stamps print-ci-goals picker-update verify study-design study-update
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

all: checks docs/npn13g2.md build/lib/dotaper_hv.lef build/docs/cells.md build/docs/picker.md build/docs/study.md build/study/idd_vdd_typ.png char block docs/benchmarks.md pngs
checks: $(STAMPS) build/array/drc.ok build/xor/xor.ok build/gen/gen.ok
cells: $(foreach c,$(CELLS),$(B)/$(c)/cell.gds)

# what the project takes from ../shared (the brief, the sign-off spec, the kit and competitor notes):
# committed copies in spec/, refreshed by this target (tests/shared.sh fails while a copy differs
# from ../shared, when ../shared is there); the build reads only the copies
SHARED      ?= ../shared
SHARED_COPY := spec/brief.tsv:spec/brief.tsv spec/signoff.tsv:spec/signoff.tsv \
               notes/anchors.md:spec/notes/anchors.md notes/kit-baseline.md:spec/notes/kit-baseline.md
shared-sync:
	@[ -d $(SHARED) ] || { echo "shared-sync: no $(SHARED) beside the repository"; exit 2; }
	@mkdir -p spec/notes; for p in $(SHARED_COPY); do cp $(SHARED)/$${p%%:*} $${p##*:}; echo "$(SHARED)/$${p%%:*} -> $${p##*:}"; done
print-shared:
	@echo $(SHARED_COPY)

# regenerate the .mag sources from the generator (not part of the normal build)
# (the generator exits 1 when a cell's drawing failed, 2 on bad input; its last line says it ended)
layouts:
	@mkdir -p build; $(MAGIC) layout/gen.tcl > build/gen.log 2>&1 && tail -n 1 build/gen.log | grep '^gen: [0-9]* layouts written' \
	  || { grep '^ERROR \|^gen: ' build/gen.log || tail build/gen.log; exit 1; }

# the committed layouts are what the generator draws today: every cell drawn again into
# build/gen/mag (env MAGOUT) and compared with cells/ line by line, but Magic's timestamp line
# (flow/gencmp.tcl names each differing cell; damage: tests/damage_gen.sh). About 1.5 s.
build/gen/gen.ok: $(wildcard layout/*.tcl) $(TPL) $(wildcard cells/*/*.mag) flow/gencmp.tcl
	@rm -f $@; rm -rf $(@D)/mag; mkdir -p $(@D)/mag
	@env -u SPEC -u CELLS MAGOUT=$(CURDIR)/$(@D)/mag $(MAGIC) layout/gen.tcl > $(@D)/gen.log 2>&1; rc=$$?; \
	  if [ $$rc = 0 ] && tail -n 1 $(@D)/gen.log | grep -q '^gen: [0-9]* layouts written'; then \
	    tclsh flow/gencmp.tcl cells $(@D)/mag > $@.log 2>&1; rc=$$?; \
	  else { grep '^ERROR ' $(@D)/gen.log; echo "GEN: layout/gen.tcl failed (exit $$rc): $$(grep '^gen: \|^Error ' $(@D)/gen.log | tail -n 1) (see $(@D)/gen.log)"; } > $@.log; rc=1; fi; \
	  cat $@.log; [ $$rc = 0 ] && touch $@

# 1. GDS (magic), then DigiBnd and a row-high ThickGateOx (flow/gds_post.py)
#    Magic exits 0 whatever its script does: a Magic step succeeded only if the script's last line
#    ("gds.tcl: wrote CELL", flow/gds.tcl; extract.tcl, lef.tcl alike) is in its log; the GDS must
#    also end with the ENDLIB record. A rejected raw.gds is deleted (.DELETE_ON_ERROR).
MAGFAIL = r=$$(sed -n 's/^$(1) $*: //p' $(2) | head -n 1); echo "$(1) $*: FAIL $${r:-Magic did not finish its script} (see $(2))"
$(B)/%/raw.gds: cells/%/$$*.mag flow/gds.tcl
	@rm -f $@; mkdir -p $(@D)
	@CELL=$* MAGDIR=cells/$* OUT=$@ $(MAGIC) flow/gds.tcl < /dev/null > $(@D)/gds.log 2>&1 && grep -qx 'gds.tcl: wrote $*' $(@D)/gds.log \
	  || { $(call MAGFAIL,GDS,$(@D)/gds.log); exit 1; }
	@[ "$$(tail -c 4 $@ 2>/dev/null | od -An -tx1 | tr -d ' \n')" = 00040400 ] || { echo "GDS $*: FAIL $@ is not a complete stream (no ENDLIB at its end)"; exit 1; }
$(B)/%/cell.gds: $(B)/%/raw.gds flow/gds_post.py flow/template.py $(TPL)
	@$(PY) flow/gds_post.py $< $@

# 2. kit DRC, each cell framed by tap cells (LU.a/LU.b need the row's ties): every cell in one
#    run of the deck (flow/drcbatch.py: frames 10 um apart, each marker given to its frame), whose
#    fixed cost (~15 s a run) is then paid once, not per cell; each cell's stamp reads its verdict.
#    flow/drc.py checks one layout the same way (damage tests, the array, the blocks).
TAPGDS := $(B)/$(TAP)/cell.gds
DRCALL := build/drcall
$(DRCALL)/done: $(foreach c,$(CELLS),$(B)/$(c)/cell.gds) flow/drcbatch.py flow/drc.py
	@rm -f $@; rm -rf $(DRCALL)/run $(DRCALL)/out; mkdir -p $(DRCALL)
	@$(PY) flow/drcbatch.py $(TAPGDS) $(DRCALL)/run $(DRCALL)/out $(filter %.gds,$^) > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
$(B)/%/drc.ok: $(DRCALL)/done
	@rm -f $@; f=$(DRCALL)/out/$*.drc; if [ -f $$f ]; then cat $$f | tee $@.log; grep -q ': clean$$' $$f && touch $@; \
	  else echo "DRC $*: FAIL no verdict in $(DRCALL)/out (see $(DRCALL)/done.log)" | tee $@.log; exit 1; fi

# 3. extraction: LVS netlist and C-parasitic netlist
$(B)/%/lvs.spice: cells/%/$$*.mag flow/extract.tcl
	@mkdir -p $(@D)/ext
	@CELL=$* MAGDIR=$(CURDIR)/cells/$* OUTDIR=$(@D)/ext $(MAGIC) flow/extract.tcl < /dev/null > $(@D)/extract.log 2>&1 \
	  && grep -qx 'extract.tcl: done $*' $(@D)/extract.log || { rm -f $@ $(@D)/pex.spice; $(call MAGFAIL,EXTRACT,$(@D)/extract.log); exit 1; }
	@# copy only what changed, so that unchanged netlists do not rebuild their users
	@cmp -s $(@D)/ext/$*_lvs.spice $@ || cp $(@D)/ext/$*_lvs.spice $@
	@cmp -s $(@D)/ext/$*_pex.spice $(@D)/pex.spice || cp $(@D)/ext/$*_pex.spice $(@D)/pex.spice
$(B)/%/pex.spice: $(B)/%/lvs.spice ;

# 4. LVS (netgen, kit setup) against the hand-written schematic
#    and (issue 43) the schematic's .subckt port order against the cell's Verilog module
$(B)/%/lvs.ok: $(B)/%/lvs.spice cells/%/$$*.cdl flow/lvs.tcl lib/dotaper_hv.v lib/dotaper_ls_hv.v
	@rm -f $@; tclsh flow/lvs.tcl $* $< cells/$*/$*.cdl $(@D)/lvs.rpt lib/dotaper_hv.v lib/dotaper_ls_hv.v > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@

# 5. post-extraction simulation: logic against the truth table; DC checks otherwise
$(B)/%/sim_typ.ok $(B)/%/sim_slow.ok: CORNER = $(patsubst sim_%.ok,%,$(@F))
$(B)/%/sim_typ.ok: $(B)/%/pex.spice cells/%/$$*.tt flow/simcheck.tcl flow/spice.tcl $(TPL)
	@rm -f $@; tclsh flow/simcheck.tcl $* $< cells/$*/$*.tt typ $(@D)/sim > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
$(B)/%/sim_slow.ok: $(B)/%/pex.spice cells/%/$$*.tt flow/simcheck.tcl flow/spice.tcl $(TPL)
	@rm -f $@; tclsh flow/simcheck.tcl $* $< cells/$*/$*.tt slow $(@D)/sim > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
DCKIND = $(if $(findstring decap,$*),decap,fill)
# fill: no device, no node but VDD/VSS, no DC path; decap: every device biased on and the measured
# capacitance within the stated tolerance of the value the cell states (cells/<cell>/<cell>.decap,
# flow/decap.tcl; a decap without that file fails its check). Details: flow/dccheck.tcl
DCDEPS = $(B)/%/pex.spice flow/dccheck.tcl flow/decap.tcl flow/spice.tcl $(TPL) $$(wildcard cells/$$*/$$*.decap)
$(B)/%/dc_typ.ok: $(DCDEPS)
	@rm -f $@; tclsh flow/dccheck.tcl $(DCKIND) $* $< typ $(@D)/dc > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
$(B)/%/dc_slow.ok: $(DCDEPS)
	@rm -f $@; tclsh flow/dccheck.tcl $(DCKIND) $* $< slow $(@D)/dc > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
$(B)/%/dc_fast.ok: $(DCDEPS)
	@rm -f $@; tclsh flow/dccheck.tcl $(DCKIND) $* $< fast $(@D)/dc > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
# the decap datasheets quote the stated and the measured capacitance
datasheet-inputs: $(foreach c,$(DECAP),$(foreach k,$(DECAPCORN),$(B)/$(c)/dc_$(k).ok))
# tap: extract with a distinct substrate name; only VDD and VSS may remain
$(B)/%/tapcheck.ok: cells/%/$$*.mag flow/extract.tcl flow/dccheck.tcl
	@rm -f $@; mkdir -p $(@D)/tapext
	@CELL=$* MAGDIR=$(CURDIR)/cells/$* OUTDIR=$(@D)/tapext SUBNAME=SUBFLOAT $(MAGIC) flow/extract.tcl < /dev/null > $(@D)/tapext/log 2>&1 \
	  && grep -qx 'extract.tcl: done $*' $(@D)/tapext/log || { $(call MAGFAIL,EXTRACT,$(@D)/tapext/log) | tee $@.log; exit 1; }
	@tclsh flow/dccheck.tcl tap $* $(@D)/tapext/$*_pex.spice typ $(@D)/tapext > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@

# layout picture of each cell for its datasheet (KLayout, kit layer colours)
LYP := $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp
$(B)/%/cell.png: $(B)/%/cell.gds flow/layout_png.py
	@klayout -zz -r flow/layout_png.py -rd gds=$< -rd lyp=$(LYP) -rd out=$@ > $(@D)/png.log 2>&1 || (echo "PNG $*: FAIL"; exit 1)
pngs: $(foreach c,$(CELLS),$(B)/$(c)/cell.png)

# 6. LEF (magic, pins only)
$(B)/%/cell.lef: cells/%/$$*.mag flow/lef.tcl
	@mkdir -p $(@D)
	@# cell.lef is a stamp kept when unchanged: a failed run deletes it (and its .new)
	@rm -f $@.new; CELL=$* MAGDIR=cells/$* OUT=$@.new $(MAGIC) flow/lef.tcl < /dev/null > $(@D)/lef.log 2>&1 && grep -qx 'lef.tcl: wrote $*' $(@D)/lef.log \
	  && grep -q '^END LIBRARY' $@.new || { rm -f $@ $@.new; $(call MAGFAIL,LEF,$(@D)/lef.log) | tee $@.log; exit 1; }
	@cmp -s $@.new $@ && rm $@.new || mv $@.new $@

# merged library LEF with our SITE; lib/ holds the committed copy (make lib-update)
build/lib/dotaper_hv.lef: $(foreach c,$(CELLS),$(B)/$(c)/cell.lef) flow/mergelef.tcl $(TPL)
	@mkdir -p $(@D); tclsh flow/mergelef.tcl $@ $(filter %.lef,$^)
lib-update: build/lib/dotaper_hv.lef
	mkdir -p lib; cp $< lib/dotaper_hv.lef
print-stamps:
	@echo $(STAMPS) build/array/drc.ok build/xor/xor.ok build/gen/gen.ok
# every goal the test scripts build (tests/run.sh makes them with the stamps in one make -j, so
# that the long chains overlap; each script then makes its own goals again, a no-op when built,
# and judges them itself). Long serial chains first: make -j starts goals in this order.
CI_GOALS = $(BLK)/pnr.ok $(BLK)/drc.ok $(BLK)/lvs.ok $(BLK)/sta.ok block \
           build/orfs/cmp8/orfs.ok build/orfs/cmp8/plat.ok build/orfs/cmp8/drc.ok build/orfs/cmp8/lvs.ok build/orfs/cmp8/equiv.ok \
           build/npn/npn13g2.md build/study/table_typ.txt build/study/table_slow.txt $(VERIFY) \
           $(foreach k,typ slow,build/picker/fit_$(k).tcl build/picker/cin_$(k).tcl) \
           char datasheet-inputs $(CHAR_VIEWS) build/lib/dotaper_hv.lef $(LS_VIEWS) docs/levelshift.md indep \
           codemap family build/synth/gcd_abc.equiv.ok build/synth/gcd_mux.equiv.ok \
           $(foreach r,$(REPORTS),build/docs/$(r).md)
print-ci-goals:
	@echo $(CI_GOALS)

# abutment array: every cell beside every other, flipped/unflipped rows, taps at the interval
build/array/array.gds: $(foreach c,$(CELLS),$(B)/$(c)/cell.gds) flow/array.py $(TPL)
	@mkdir -p $(@D); $(PY) flow/array.py $@ $(filter %.gds,$^)
build/array/drc.ok: build/array/array.gds flow/drc.py
	@rm -f $@; rm -rf $(@D)/drc; $(PY) flow/drc.py dotaper_array $< $(@D)/drc --cells build/array/array.cells > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@

# no cell contains a kit cell at any orientation and offset (flow/kitxor.py; Activ, GatPoly, Metal1)
build/xor/xor.ok: $(foreach c,$(CELLS),$(B)/$(c)/cell.gds) flow/kitxor.py
	@rm -f $@; mkdir -p $(@D); $(PY) flow/kitxor.py $(filter %.gds,$^) > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@

# generated reports (issue 22): written under build/docs/ and compared with the committed docs/ copy
# by tests/reports.sh (flow/mdcmp.tcl, first differing line named); docs/ changes only by an explicit
# copy: `make docs-update` (all four) or `make docs/<name>.md` (one). docs/gcd.md: flow/orfs/gcd.mk.
REPORTS := cells picker study block
.PHONY: docs-update $(foreach r,$(REPORTS),docs/$(r).md)
docs-update: $(foreach r,$(REPORTS),docs/$(r).md)
$(foreach r,$(REPORTS),docs/$(r).md): docs/%.md: build/docs/%.md
	@cmp -s $< $@ && echo "$@ unchanged" || { cp $< $@ && echo "$@ updated from $<"; }
build/docs/cells.md: $(foreach c,$(CELLS),$(B)/$(c)/cell.lef) $(foreach c,$(LOGIC),$(B)/$(c)/pex.spice) flow/report.tcl flow/fo4.tcl
	@mkdir -p $(@D); tclsh flow/report.tcl $@.tmp $(CELLS) && mv $@.tmp $@

# chain picker: fit constants from the extracted inverter (committed copies in picker/)
PEX1 := $(B)/dotaper_inv_hv_1/pex.spice
build/picker/fit_%.tcl: $(PEX1) picker/fit.tcl flow/spice.tcl $(TPL)
	@mkdir -p $(@D); tclsh picker/fit.tcl $* $(PEX1) build/fit $@
picker-update: build/picker/fit_typ.tcl build/picker/fit_slow.tcl build/picker/cin_typ.tcl build/picker/cin_slow.tcl
	cp $^ picker/
# what draws and checks a chain layout (the files picker/verify.tcl's verify::layout finds stale)
CHAINDEP := layout/chain.tcl layout/chain_fold.tcl layout/gen.tcl picker/verify.tcl flow/gds.tcl flow/gds_post.py \
            flow/drc.py flow/extract.tcl flow/lvs.tcl flow/klvs.py
CASES := $(notdir $(wildcard tests/cases/picker/*))
VERIFY := $(foreach c,$(CASES),$(foreach k,$(SIMCORN),build/verify/$(c)_$(k).log))
# the proof of one case at one corner: layout, DRC, LVS, extraction, simulation (re-run when its case
# file changes: tests/damage_picker_case.sh; % in a pattern rule's prerequisite is the stem, hence the function)
verify_case = $(patsubst %_slow,%,$(patsubst %_typ,%,$1))
build/verify/%.log: tests/cases/picker/$$(call verify_case,$$*) $(PEX1) picker/pick.tcl picker/verify.tcl picker/fit_typ.tcl picker/fit_slow.tcl dotaper \
		picker/cin_typ.tcl picker/cin_slow.tcl $(CHAINDEP) $(foreach c,$(CELLS),$(B)/$(c)/cell.lef)
	@mkdir -p $(@D); c=$*; ./dotaper verify tests/cases/picker/$${c%_*} --corner $${c##*_} > $@ 2>&1; cat $@
# both corners of a case share one chain layout: build it once (typ), then slow
$(foreach c,$(CASES),$(eval build/verify/$(c)_slow.log: build/verify/$(c)_typ.log))
verify: $(VERIFY)
build/docs/picker.md: $(VERIFY) picker/report.tcl picker/pick.tcl picker/fit_typ.tcl picker/fit_slow.tcl picker/cin_typ.tcl picker/cin_slow.tcl picker/verify.tcl
	@mkdir -p $(@D); tclsh picker/report.tcl $@.tmp && mv $@.tmp $@

# supply-noise study: variants designed once (make study-design, committed as study/variants.tcl)
STUDYDEP := study/study.tcl $(CHAINDEP) $(PEX1) $(foreach c,$(CELLS),$(B)/$(c)/cell.lef)
build/study/layouts.ok: study/variants.tcl $(STUDYDEP)
	@rm -f $@; mkdir -p $(@D); tclsh study/study.tcl layouts > $@.log 2>&1; rc=$$?; tail -n 1 $@.log; [ $$rc = 0 ] && touch $@
build/study/table_%.txt: build/study/layouts.ok $(B)/dotaper_decap_hv_16/pex.spice
	@rm -f $@; tclsh study/study.tcl run $* > $@.log 2>&1 || (tail -n 3 $@.log; exit 1)
# the independent check of the study (issues 41, 47, study/indep.tcl): every R and L of the session's deck
# against the report's supply model, every chain row and decap-sweep row re-simulated apart, each
# figure type against the report's number
STUDY_INDEP := build/study/indep_typ.ok build/study/indep_slow.ok
STAMPS += $(STUDY_INDEP)
build/study/indep_%.ok: build/docs/study.md build/study/table_%.txt study/indep.tcl indep/lib.tcl indep/deck.tcl $(TPL) $(B)/dotaper_decap_hv_16/cell.lef
	@rm -f $@; tclsh study/indep.tcl $* build/docs/study.md build/study/table_$*.sp build/study/indep > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
build/study/idd_vdd_typ.png: build/study/table_typ.txt study/plot.tcl
	@tclsh study/plot.tcl build/study/wave_typ.txt build/study/idd_vdd_typ.mvg
build/docs/study.md: build/study/table_typ.txt build/study/table_slow.txt study/report.tcl study/study.tcl study/variants.tcl $(B)/dotaper_decap_hv_16/dc_typ.ok $(B)/dotaper_decap_hv_16/dc_slow.ok picker/verify.tcl
	@mkdir -p $(@D); tclsh study/report.tcl $@.tmp && mv $@.tmp $@
study-design: $(STUDYDEP)
	tclsh study/study.tcl design
study-update:
	cp build/study/variants.tcl study/variants.tcl

test:
	@bash tests/run.sh

# lib/ and docs/ into build/release/dotaper-<git describe>.tar.gz; refused (exit 1, naming the
# rows) while the unmet list of the last make test (build/unmet.tsv, flow/unmet.tcl) holds a row
.PHONY: release
release:
	@bash flow/release.sh

clean:
	rm -rf build

# Liberty, Verilog, CDL and datasheets (issue 3); the routed block (issue 5)
include char/char.mk
include flow/block/block.mk
include char/benchtable.mk
include bicmos/bicmos.mk
include flow/klvs.mk
include picker/picker.mk
include char/codemap.mk
include flow/synth/synth.mk
include flow/thickox.mk
include flow/orfs/orfs.mk
include flow/orfs/gcd.mk
include char/ls.mk
include flow/misc.mk
include flow/seq.mk
include char/family.mk
include indep/indep.mk
