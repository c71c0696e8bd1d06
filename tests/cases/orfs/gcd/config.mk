# ORFS design config: ORFS's own gcd on the Dotaper platform. Needs flip-flops in the library
# (dotaper_dfrbp_hv_1): `make orfs ORFS_DESIGN=gcd` (flow/orfs/orfs.mk).
export DESIGN_NAME = gcd
export PLATFORM    = dotaper_hv
export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE      = $(FLOW_HOME)/designs/ihp-sg13g2/gcd/constraint.sdc
export CORE_UTILIZATION = 40
export TNS_END_PERCENT = 100
