# char/benchtable.mk: the benchmark table of issue 4 (docs/benchmarks.md), from the committed
# typ Liberty (lib/) and the kit's typ 1.2 V Liberty, read by OpenSTA (char/bench_table.tcl).
# Included by the Makefile. Check: bash tests/benchtable.sh (PASS/FAIL lines).
BENCH_KITLIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BENCH_DEPS   := $(LIB_COMMITTED) $(BENCH_KITLIB) char/bench_table.tcl char/sta.tcl char/common.tcl spec/notes/anchors.md \
                $(foreach c,$(CELLS),$(wildcard cells/$(c)/$(c).tt))
docs/benchmarks.md: $(BENCH_DEPS)
	@tclsh char/bench_table.tcl $@ build/benchtable
