# ORFS design config: cmp8 on the Dotaper platform (flow/orfs/orfs.mk sets PLATFORM_DIR).
export DESIGN_NAME = cmp8
export PLATFORM    = dotaper_hv
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))cmp8.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))constraint.sdc
export CORE_UTILIZATION = 40
# no clock: CTS finds no clock net, so one buffer keeps its characterisation short
export CTS_BUF_LIST = dotaper_buf_hv_4
