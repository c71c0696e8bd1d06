# chain picker: narrow first-stage input capacitance (picker/fitcin.tcl), committed as
# picker/cin_<corner>.tcl; `make picker-update` copies them with the delay fits
CINDEP := picker/fitcin.tcl picker/pick.tcl picker/verify.tcl layout/chain.tcl layout/gen.tcl flow/extract.tcl \
          picker/fit_typ.tcl picker/fit_slow.tcl $(PEX1) $(foreach c,$(CELLS),$(B)/$(c)/cell.lef)
build/picker/cin_%.tcl: $(CINDEP)
	@mkdir -p $(@D); tclsh picker/fitcin.tcl $* $@ > $@.log 2>&1 || (tail -n 3 $@.log; exit 1)
# both corners share the two chain layouts: build them once (typ), then slow
build/picker/cin_slow.tcl: build/picker/cin_typ.tcl
# verify draws folded chains (layout/chain_fold.tcl) and runs the kit's LVS on their GDS
$(VERIFY): layout/chain_fold.tcl flow/klvs.py
build/study/layouts.ok: layout/chain_fold.tcl flow/klvs.py
