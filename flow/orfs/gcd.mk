# flow/orfs/gcd.mk (issue 14): ORFS's gcd on the Dotaper platform, signed off, and the same gcd
# on the kit's 1.2 V library for reference. Not part of `make test` (about 20 CPU-minutes).
#   make gcd         everything below, then the report build/docs/gcd.md compared with the committed
#                    docs/gcd.md (stamp build/orfs/gcd/report.ok, flow/mdcmp.tcl): fails, naming the first
#                    differing line, while they differ
#   make gcd-update  copies build/docs/gcd.md to docs/gcd.md (after a `make gcd` whose only failure is that)
# Steps, each a stamp under build/orfs/gcd/ (orfs.mk has the generic ones):
#   orfs.ok   ORFS synth (yosys: dfflibmap + abc on the typ Liberty) -> floorplan -> timing-driven
#             placement -> CTS -> global route with repair_timing -> detailed route -> GDS merged
#   plat.ok drc.ok lvs.ok klvs.ok equiv.ok   platform check, kit DRC, netgen LVS on a Magic
#             extraction, kit KLayout LVS, routed netlist = RTL (yosys)
#   rcx.ok sta.ok  parasitics per sign-off corner (flow/orfs/rcx.tcl, the kit's rule set of each) and
#             OpenSTA at the spec's corners (flow/orfs/sta.tcl, spec mode): setup met at the spec's
#             check.setup and hold at its check.hold corners that have a Liberty; Fmax and SDF per corner
#   gls.ok    Icarus: the routed netlist with our models and the typ SDF, at the SDC's clock, in
#             lock-step with gcd's RTL (tests/cases/orfs/gcd/gcd_tb.sv)
#   gls_slow.ok  the same with the slow SDF and timing checks at the slow Fmax of STA
#   damage.ok tests/damage_gcd.sh: broken copies must fail STA, GLS and KLayout LVS
# Kit reference under build/orfs/kit_gcd/: ORFS's own ihp-sg13g2 platform and gcd config,
# unchanged, and the same STA with the kit's typ/slow Liberty (report only).
# Every step records its wall/user/system seconds in <stamp>.time (ORFS_TIME); build/orfs/gcd_times.md
# (written with the report, not compared) sums them.
GCD      := $(ORFS)/gcd
GCD_RES  := $(call ORFS_RES,gcd)
GCD_TB   := tests/cases/orfs/gcd/gcd_tb.sv
GCD_RTL  := $(FLOW_HOME)/designs/src/gcd/gcd.v
GCD_LIBS := typ lib/dotaper_hv_typ_3p30V_25C.lib slow lib/dotaper_hv_slow_3p00V_125C.lib
KGCD     := $(ORFS)/kit_gcd
KGCD_RES := $(KGCD)/results/ihp-sg13g2/gcd/base
KGCD_CFG := $(FLOW_HOME)/designs/ihp-sg13g2/gcd/config.mk
KGCD_LIBS := typ $(ORFS_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib slow $(ORFS_KIT)/lib/sg13g2_stdcell_slow_1p08V_125C.lib

.PHONY: gcd gcd-update
gcd: $(GCD)/report.ok
gcd-update: build/docs/gcd.md
	cp $< docs/gcd.md

# OpenSTA sign-off with our Liberty on the routed netlist at the sign-off spec's corners: the generic
# $(ORFS)/%/sta.ok of flow/orfs/orfs.mk (issue 49: per-corner parasitics with the kit's rule sets,
# setup and hold at the spec's corners, the SDC ORFS wrote)

# gate-level simulation of the routed netlist (typ SDF) against gcd's RTL
$(GCD)/gls.ok: $(GCD)/sta.ok $(GCD_TB) flow/orfs/glsnames.tcl lib/dotaper_hv.v
	@rm -f $@ $@.time; rm -rf $(@D)/gls; mkdir -p $(@D)/gls
	@T=$$(sed -n 's/^period_ns=//p' $(@D)/sta/sta.facts); \
	  GCD_RTL=$(GCD_RTL) NET=$(GCD_RES)/6_final.v SDF=$(@D)/sta/gcd_typ.sdf CLK_NS=$$T OUT=$(@D)/gls TB=$(GCD_TB) \
	  $(call ORFS_TIME,$@.time) bash flow/orfs/gls.sh > $@.log 2>&1; rc=$$?; \
	  grep -h "^GLS" $@.log | grep -v "^GLS mismatch"; [ $$rc = 0 ] && touch $@

# the same at slow: slow SDF, models with the slow timing checks, clock at the slow Fmax of STA
# (T - WNS_slow, rounded up to 10 ps) with the SDC's absolute I/O delays (20 % of T), as Fmax is defined
$(GCD)/gls_slow.ok: $(GCD)/sta.ok $(GCD_TB) flow/orfs/glsnames.tcl lib/dotaper_hv.v
	@rm -f $@ $@.time; rm -rf $(@D)/gls_slow; mkdir -p $(@D)/gls_slow
	@T=$$(sed -n 's/^period_ns=//p' $(@D)/sta/sta.facts); W=$$(sed -n 's/^setup_wns_slow=//p' $(@D)/sta/sta.facts); \
	  TS=$$(awk -v t=$$T -v w=$$W 'BEGIN { x = t - w; if (x < t) x = t; printf "%.2f", int(x * 100 + 0.999) / 100 }'); \
	  IO=$$(awk -v t=$$T 'BEGIN { printf "%.4f", 0.2 * t }'); \
	  GCD_RTL=$(GCD_RTL) NET=$(GCD_RES)/6_final.v SDF=$(@D)/sta/gcd_slow.sdf CLK_NS=$$TS VDEFS="-DDOTAPER_SLOW -DIO_NS=$$IO" \
	  OUT=$(@D)/gls_slow TB=$(GCD_TB) $(call ORFS_TIME,$@.time) bash flow/orfs/gls.sh > $@.log 2>&1; rc=$$?; \
	  grep -h "^GLS" $@.log | grep -v "^GLS mismatch" | sed 's/^/slow: /'; [ $$rc = 0 ] && touch $@

# damage: broken copies must fail the checks above
$(GCD)/damage.ok: $(GCD)/gls.ok $(GCD)/klvs.ok tests/damage_gcd.sh
	@rm -f $@ $@.time; $(call ORFS_TIME,$@.time) bash tests/damage_gcd.sh > $@.log 2>&1; rc=$$?; cat $@.log; \
	  [ $$rc = 0 ] && ! grep -q "^FAIL" $@.log && touch $@

# the kit reference: ORFS's ihp-sg13g2 gcd as ORFS ships it
$(KGCD)/orfs.ok: $(KGCD_CFG)
	@rm -f $@ $@.time; rm -rf $(@D)/results $(@D)/logs $(@D)/objects $(@D)/reports; mkdir -p $(@D)
	@s=$$(date +%s); $(call ORFS_TIME,$@.time) env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(KGCD_CFG) WORK_HOME=$(CURDIR)/$(@D) NUM_CORES=$(ORFS_CORES) finish > $(@D)/orfs.log 2>&1; rc=$$?; \
	  a=$$(grep -h "^Design area" $(@D)/logs/ihp-sg13g2/gcd/base/6_report.log 2>/dev/null | tail -n 1); \
	  echo "ORFS kit gcd: rc=$$rc in $$(( $$(date +%s) - s )) s; $$a" | tee $(@D)/orfs.run.log; \
	  if [ $$rc = 0 ] && [ -s $(KGCD_RES)/6_final.gds ]; then touch $@; else tail -n 20 $(@D)/orfs.log; exit 1; fi
$(KGCD)/sta.ok: $(KGCD)/orfs.ok flow/orfs/sta.tcl
	@rm -f $@ $@.time; rm -rf $(@D)/sta
	@NET=$(KGCD_RES)/6_final.v SPEF=$(KGCD_RES)/6_final.spef SDC=$(KGCD_RES)/6_final.sdc TOP=gcd OUT=$(@D)/sta \
	  LIBS="$(KGCD_LIBS)" $(call ORFS_TIME,$@.time) sta -no_init -no_splash -exit flow/orfs/sta.tcl > $@.log 2>&1; rc=$$?; \
	  grep -h "^STA" $@.log; [ $$rc = 0 ] && grep -q "^STA done" $@.log && touch $@

GCD_STAMPS := $(addprefix $(GCD)/,orfs.ok plat.ok drc.ok lvs.ok klvs.ok equiv.ok sta.ok spec.ok gls.ok gls_slow.ok damage.ok) \
              $(KGCD)/orfs.ok $(KGCD)/sta.ok
build/docs/gcd.md: $(GCD_STAMPS) flow/orfs/gcdreport.tcl tests/cases/orfs/gcd/constraint.sdc tests/cases/orfs/gcd/config.mk
	@mkdir -p $(@D); ORFS_CORES_R=$(ORFS_CORES) KGCD_CFG=$(KGCD_CFG) tclsh flow/orfs/gcdreport.tcl $@.tmp $(ORFS)/gcd_times.md $(GCD) $(GCD_RES) $(KGCD) $(KGCD_RES) && mv $@.tmp $@
# the committed report equals its regeneration (re-checked whenever either changes)
$(GCD)/report.ok: build/docs/gcd.md docs/gcd.md flow/mdcmp.tcl
	@rm -f $@; tclsh flow/mdcmp.tcl docs/gcd.md build/docs/gcd.md > $@.log; rc=$$?; cat $@.log; [ $$rc = 0 ] && touch $@
