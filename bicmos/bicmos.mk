# npn13G2 output-stage verdict (issue 17): schematic-level ngspice, regenerated and compared in CI
NPNDEP := bicmos/npn.tcl bicmos/circuit.tcl flow/spice.tcl picker/fit_typ.tcl picker/fit_slow.tcl
build/npn/npn13g2.md: $(NPNDEP)
	@mkdir -p $(@D); rm -f $@; tclsh bicmos/npn.tcl build/npn $@.new > $(@D)/npn.log 2>&1 || (tail -n 3 $(@D)/npn.log; exit 1); mv $@.new $@; mv $@.new.verdict $(@D)/verdict
docs/npn13g2.md: build/npn/npn13g2.md
	cp $< $@
