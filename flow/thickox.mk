# Only thick oxide: every device of every cell is sg13_hv_*, in the extracted netlist, the cell's
# CDL and the delivered lib/dotaper_hv.cdl; exceptions only from tech/thickox_exceptions.txt.
THICKOX_OK := $(foreach c,$(CELLS),$(B)/$(c)/thickox.ok)
STAMPS     += $(THICKOX_OK)
checks: $(THICKOX_OK)
$(B)/%/thickox.ok: $(B)/%/lvs.spice cells/%/$$*.cdl lib/dotaper_hv.cdl flow/thickox.py tech/thickox_exceptions.txt
	@rm -f $@; $(PY) flow/thickox.py --exceptions tech/thickox_exceptions.txt $* $< cells/$*/$*.cdl lib/dotaper_hv.cdl > $@.log 2>&1; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
