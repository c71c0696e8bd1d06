# char/char.mk: Liberty (3 corners), Verilog, CDL and datasheets from our own
# post-extraction ngspice runs (issue 3). Included by the Makefile after its cell
# variables (CELLS, LOGIC, B, TPL). Everything is built under build/; the committed
# copies in lib/ and docs/datasheets/ are refreshed with `make char-update`.
#   make char            Liberty per corner, merged Verilog and CDL (build/lib/)
#   make char-update     copy them to lib/ (the Liberty gzipped: lib/<base>.lib.gz)
#   make datasheets      docs/datasheets/<cell>.md
#   bash tests/char.sh   the checks (PASS/FAIL lines)
CHAR_CORNERS := typ slow fast
# the level shifters (two supplies) are characterised by char/ls.mk
CHAR_CELLS   := $(filter-out dotaper_lsup_% dotaper_lsdn_%,$(CELLS))
CHAR_COMMON  := char/common.tcl flow/spice.tcl $(TPL)
CHAR_LIBBASE  = $(shell tclsh char/common.tcl libbase $(1))
CHAR_LIBS    := $(foreach k,$(CHAR_CORNERS),build/lib/$(call CHAR_LIBBASE,$(k)).lib)
CHAR_VIEWS   := $(CHAR_LIBS) build/lib/dotaper_hv.v build/lib/dotaper_hv.cdl
# the committed Liberty of each corner is lib/<base>.lib.gz (gzip -9n: about 200 KiB instead of
# 950 KiB); make unpacks it to lib/<base>.lib (git-ignored), the path every reader uses
LIB_COMMITTED := $(foreach k,$(CHAR_CORNERS),lib/$(call CHAR_LIBBASE,$(k)).lib)
NOTES        ?= spec/notes

.PHONY: char char-update datasheets char-test

# biggest cells (by .mag size) first, so that make -j does not end on one long run
CHAR_ORDER   := $(foreach f,$(shell ls -S $(foreach c,$(CHAR_CELLS),cells/$(c)/$(c).mag)),$(notdir $(patsubst %/,%,$(dir $(f)))))
CHAR_DATS    := $(foreach c,$(CHAR_ORDER),$(foreach k,$(CHAR_CORNERS),build/char/$(k)/$(c).dat))
char: $(CHAR_DATS) $(CHAR_VIEWS) $(LIB_COMMITTED)
$(LIB_COMMITTED): lib/%.lib: lib/%.lib.gz
	@gunzip -c $< > $@.tmp && mv $@.tmp $@

# a cell is characterized once it passes LVS (lvs.ok of the Makefile).
# bench (an ngspice deck per input pin and slew, every table point a separate cell copy),
# then the cell's Liberty group; then the library file of the corner
# Every corner takes a cell's data from char/cache (char/cache.tcl, committed by char-update) when
# its key, the sha256 of the files below, matches; otherwise it runs the bench (issue 40: typ too).
CHAR_CACHED  := typ slow fast
# CI's proof that the bench reproduces the cache: the bench re-run at typ for these cells (a small
# and a two-input combinational cell, a latch: about 1.5 CPU-minutes) must give the cached data
# byte for byte (build/char/repro/<cell>.ok, a stamp of make test)
CHAR_REPRO   := dotaper_inv_hv_1 dotaper_nand2_hv_1 dotaper_dlhq_hv_1
REPRO_OK     := $(foreach c,$(CHAR_REPRO),build/char/repro/$(c).ok)
STAMPS       += $(REPRO_OK)
build/char/repro/%.ok: $(B)/%/pex.spice $(B)/%/lvs.ok $$(wildcard cells/$$*/$$*.tt cells/$$*/$$*.seq cells/$$*/$$*.when) $(CHAR_BENCH) $(CHAR_COMMON) char/cache/typ.dat.gz char/cache.tcl char/seqbench.tcl char/seq.tcl char/repro.sh
	@rm -f $@; mkdir -p $(@D); bash char/repro.sh $* $(@D)/$* > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
# (a sequential cell's data also depends on the sequential bench, char/seqbench.tcl and char/seq.tcl,
# which flow/seq.mk adds to its rules; a combinational cell's does not: char/bench.tcl sources
# char/seqbench.tcl but calls it only for a cell with a .seq file. char/cache.tcl keys the same way.)
CHAR_BENCH   := char/bench.tcl
define CHAR_CORNER_RULES
build/char/$(1)/%.dat: $(B)/%/pex.spice $(B)/%/lvs.ok $$$$(wildcard cells/$$$$*/$$$$*.tt cells/$$$$*/$$$$*.seq cells/$$$$*/$$$$*.when) $(CHAR_BENCH) $(CHAR_COMMON)
	@rm -f $$@; mkdir -p $$(@D); $(if $(filter $(1),$(CHAR_CACHED)),tclsh char/cache.tcl get $(1) $$* $$@ > build/char/$(1)/$$*.log 2>&1 ||) tclsh char/bench.tcl $$* $(1) build/char/$(1) > build/char/$(1)/$$*.log 2>&1 || (cat build/char/$(1)/$$*.log; exit 1)
build/char/$(1)/%.lib: build/char/$(1)/%.dat $(B)/%/cell.lef char/liberty.tcl $(CHAR_COMMON) flow/decap.tcl $$$$(wildcard cells/$$$$*/$$$$*.decap)
	@tclsh char/liberty.tcl cell $$< $$@
build/lib/$(call CHAR_LIBBASE,$(1)).lib: $(foreach c,$(CHAR_CELLS),build/char/$(1)/$(c).lib) char/liberty.tcl
	@mkdir -p $$(@D); tclsh char/liberty.tcl merge $(1) $$@ $$(filter build/char/%,$$^)
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_CORNER_RULES,$(k))))

# Verilog: one model per cell (truth table + Liberty arcs), merged library file
build/verilog/%.v: $$(wildcard cells/$$*/$$*.tt) $$(if $$(wildcard cells/$$*/$$*.when),build/char/typ/$$*.dat build/char/slow/$$*.dat) verilog/models.tcl char/common.tcl verilog/seqmodels.tcl
	@mkdir -p $(@D); tclsh verilog/models.tcl $* $@
# the committed models' path delays against the committed Liberty (issue 42, verilog/delaycheck.tcl)
STAMPS += build/lib/vdelay.ok
build/lib/vdelay.ok: lib/dotaper_hv.v lib/$(call CHAR_LIBBASE,typ).lib lib/$(call CHAR_LIBBASE,slow).lib verilog/delaycheck.tcl flow/libread.tcl
	@rm -f $@; mkdir -p $(@D); tclsh verilog/delaycheck.tcl lib/dotaper_hv.v $(filter %.lib,$^) > $@.log 2>&1; rc=$$?; grep -v '^PASS' $@.log; [ $$rc = 0 ] && touch $@
# the sequential models' timing-check limits (issue 50): every localparam and specify number the
# Liberty's worst (verilog/vcheck.tcl), and in Icarus every limit just inside (x) and just outside
# (clean) at typ and slow, with the rows of the case c-vcheck-limits (verilog/vlimits.tcl)
STAMPS += build/lib/vcheck.ok build/lib/vlimits.ok
build/lib/vcheck.ok: lib/dotaper_hv.v lib/$(call CHAR_LIBBASE,typ).lib lib/$(call CHAR_LIBBASE,slow).lib verilog/vcheck.tcl flow/libread.tcl
	@rm -f $@; mkdir -p $(@D); tclsh verilog/vcheck.tcl lib/dotaper_hv.v $(filter %.lib,$^) > $@.log 2>&1; rc=$$?; grep -v '^PASS' $@.log; [ $$rc = 0 ] && touch $@
build/lib/vlimits.ok: lib/dotaper_hv.v lib/$(call CHAR_LIBBASE,typ).lib lib/$(call CHAR_LIBBASE,slow).lib verilog/vlimits.tcl verilog/vcheck.tcl tests/cases/vcheck/c-vcheck-limits.tsv
	@rm -f $@; mkdir -p $(@D); tclsh verilog/vlimits.tcl lib/dotaper_hv.v $(filter %.lib,$^) build/lib/vlimits tests/cases/vcheck/c-vcheck-limits.tsv > $@.log 2>&1; rc=$$?; grep -v '^PASS' $@.log; [ $$rc = 0 ] && touch $@
# the Liberty's cell area against the LEF (issue 51, flow/area.tcl: OpenSTA reads the Liberty, OpenROAD
# the LEF): every cell of each corner's Liberty files (core and level shifters) states its MACRO's
# width x height, and every MACRO has a cell
AREA_TECHLEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
STAMPS += $(foreach k,typ slow fast,build/lib/area_$(k).ok)
# (the corner's files by name: lib/<core>.lib is made from its .gz, so a wildcard at parse time misses it)
build/lib/area_%.ok: lib/dotaper_hv.lef flow/area.tcl lib/$$(call CHAR_LIBBASE,$$*).lib lib/$$(shell tclsh char/lslib.tcl libname $$*).lib
	@rm -f $@; mkdir -p $(@D); TECHLEF=$(AREA_TECHLEF) LEF=lib/dotaper_hv.lef CORNER=$* LIBS="$(filter %.lib,$^)" \
	  openroad -exit -no_init flow/area.tcl > $@.log 2>&1; rc=$$?; grep '^\(FAIL\|PASS\|area:\)' $@.log | grep -v '^PASS area [a-z]*: all' ; \
	  [ $$rc = 0 ] && grep -q '^PASS area $*: all' $@.log && touch $@
build/lib/dotaper_hv.v: $(foreach c,$(CHAR_CELLS),build/verilog/$(c).v) verilog/models.tcl
	@mkdir -p $(@D); tclsh verilog/models.tcl -merge $@ $(filter build/verilog/%,$^)

# CDL: the hand-written schematics, MOS as M-cards (kit form, flow/cdl_mcards.tcl)
build/lib/dotaper_hv.cdl: $(foreach c,$(CELLS),cells/$(c)/$(c).cdl)
	@mkdir -p $(@D); { echo "* dotaper_hv.cdl: Dotaper cell schematics (cells/*/*.cdl, concatenated by char/char.mk)"; \
	  for f in $^; do echo; cat $$f; done; } > $@

CHAR_CACHE_DATS := $(foreach k,$(CHAR_CACHED),$(foreach c,$(CHAR_CELLS),build/char/$(k)/$(c).dat))
char-update: $(CHAR_VIEWS) $(CHAR_CACHE_DATS)
	mkdir -p lib; cp $(filter-out $(CHAR_LIBS),$(CHAR_VIEWS)) lib/
	$(foreach f,$(CHAR_LIBS),gzip -9n -c $(f) > lib/$(notdir $(f)).gz && cp $(f) lib/ &&) true
	$(foreach k,$(CHAR_CACHED),tclsh char/cache.tcl put $(k) char/cache/$(k).dat.gz $(CHAR_CELLS) &&) true

# datasheets: numbers from the Liberty (read by OpenSTA) and the bench data
CHAR_DS_DEPS := $(CHAR_LIBS) $(foreach k,typ slow,$(foreach c,$(CHAR_CELLS),build/char/$(k)/$(c).dat)) char/datasheet.tcl char/sta.tcl flow/fo4.tcl
# datasheet-inputs: everything char/datasheet.tcl reads (tests/char.sh builds it before
# regenerating the datasheets into build/check)
.PHONY: datasheet-inputs
datasheet-inputs: $(CHAR_DS_DEPS)
datasheets: datasheet-inputs
	@tclsh char/datasheet.tcl docs/datasheets $(NOTES) $(CHAR_CELLS)

char-test:
	@bash tests/char.sh
