# flow/misc.mk: checks of the physical cells of issue 14 beyond tap/fill/decap.
# Included by the Makefile after its cell variables (CELLS, B); stamps join STAMPS.
#   antenna diode (dotaper_antenna_hv): DC check on the extracted netlist with the kit's diode
#   model (flow/dccheck.tcl antenna: one dantenna VSS->A, reverse leakage, forward clamp)
ANT := $(filter %_antenna_hv,$(CELLS))
ANT_STAMPS := $(foreach c,$(ANT),$(foreach k,$(SIMCORN),$(B)/$(c)/dc_$(k).ok))
STAMPS += $(ANT_STAMPS)
checks: $(ANT_STAMPS)
$(ANT_STAMPS): DCKIND = antenna
# the antenna datasheet quotes the DC check's results
datasheet-inputs: $(ANT_STAMPS)
