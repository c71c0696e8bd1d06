# ORFS design config: ORFS's own gcd on the Dotaper platform (`make gcd`, flow/orfs/gcd.mk;
# flow/orfs/orfs.mk sets PLATFORM_DIR). The RTL is read from $FLOW_HOME at build time; the
# constraints are ours (constraint.sdc: ORFS's gcd SDC with a 5.0 ns clock for the 3.3 V cells).
export DESIGN_NAME = gcd
export PLATFORM    = dotaper_hv
export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))constraint.sdc
export CORE_UTILIZATION = 40
export TNS_END_PERCENT = 100
# OpenROAD repairs hold with the typ Liberty only; the margin covers the slow corner, where the
# first run (2.8 ns clock, no margin) had -0.13 ns hold slack after CTS (sign-off STA checks both)
export HOLD_SLACK_MARGIN = 0.2
