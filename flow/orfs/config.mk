# Dotaper ORFS platform (issue 14): OpenROAD-flow-scripts platform for the 3.3 V thick-oxide
# library. Built by flow/orfs/orfs.mk into build/orfs/platform/ from the committed sources
# (this file, make_tracks.tcl, tapcell.tcl, pdn.tcl, fastroute.tcl, cells_*.v), the row
# template (tech/template.tcl -> template.tcl and template.mk), our views (lib/dotaper_hv.lef,
# lib/*.lib, build/cells/*/cell.gds) and the kit files of $(FLOW_HOME)/platforms/ihp-sg13g2
# (tech LEF, KLayout tech and layer map, OpenRCX rules, layer RC).
export PROCESS = ihp-sg13g2
include $(PLATFORM_DIR)/template.mk

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/dotaper_hv.lef
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/dotaper_hv_typ_3p30V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/dotaper_hv_slow_3p00V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/dotaper_hv_fast_3p60V_m40C.lib
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# cells the tools must not pick as logic (synthesis, the resizer): delay lines, the programmable delay,
# taps, fill, decaps. The platform's fillers stay the fill cells: decaps as ORFS fillers were not
# tried here; the routed block of `make block` holds the decaps as fillers and the antenna cell
# (issue 44: kit DRC clean, both LVS match, checked against every MACRO of the LEF)
export DONT_USE_CELLS += dotaper_dly_hv_* dotaper_dlygate_hv dotaper_dly_prog_hv \
                         dotaper_tap_hv dotaper_fill_hv_* dotaper_decap_hv_*

# every fill cell of the library (1, 2, 4 sites), largest first
# (simply expanded: an exported recursive $(shell) is re-run by make at every shell it starts)
ifeq ($(origin FILL_CELLS), undefined)
export FILL_CELLS := $(shell grep -o '^MACRO dotaper_fill_hv_[0-9]*' $(SC_LEF) | awk '{print $$2}' | sort -t_ -k4 -nr)
endif

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = dotaper_tiehi_hv HI
export TIELO_CELL_AND_PORT = dotaper_tielo_hv LO
export MIN_BUF_CELL_AND_PORTS = dotaper_buf_hv_1 A Y
export ABC_DRIVER_CELL = dotaper_buf_hv_4
# ABC load: about 2.5 x1 inputs (dotaper_inv_hv_1 A is 8.1 fF at typ); a tuning value
export ABC_LOAD_IN_FF = 20.0
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period (.+) .*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1*1000}')
  endif
endif

# latch and clock-gate maps (cells_latch.v, cells_clkgate.v). The latch map is used only when
# its cell is in the Liberty: before dotaper_dlhq_hv_1 exists, a latch fails synthesis as
# unmapped instead of naming a missing cell. Flip-flops are mapped by dfflibmap from the
# Liberty itself (dotaper_dfrbp_hv_1 once it exists); a design with flops fails before then.
ifneq ($(shell grep -l 'cell *( *dotaper_dlhq_hv_1 *)' $(TYP_LIB_FILES) 2>/dev/null),)
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
endif
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v

export MATCH_CELL_FOOTPRINT = 1

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = $(TPL_SITE_NAME)
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
# core margin: two rows, so that the core origin sits on the row and track grid
ifeq ($(origin CORE_MARGIN), undefined)
export CORE_MARGIN := $(shell echo "2 * $(TPL_H)" | bc)
endif

#-----------------------------------------------------
# Place / CTS
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60
# CTS buffers: the clock buffers when the library has them, else the plain buffers.
# Change the list here (or set CTS_BUF_LIST on the command line).
CTS_CLKBUFS := $(shell grep -o '^MACRO dotaper_clkbuf_hv_[0-9]*' $(SC_LEF) 2>/dev/null | awk '{print $$2}')
CTS_BUFS    := $(shell grep -o '^MACRO dotaper_buf_hv_[0-9]*' $(SC_LEF) 2>/dev/null | awk '{print $$2}')
export CTS_BUF_LIST ?= $(or $(CTS_CLKBUFS),$(CTS_BUFS))

#-----------------------------------------------------
# Route
#-----------------------------------------------------
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
# OpenRCX rules of ORFS's own final extraction: the platform's timing corner is typ (LIB_FILES), which the
# sign-off spec pairs with the kit's nom rule set (spec/signoff.tsv corner.typ.rc; issue 49: the
# platform's rcx_patterns.rules was used for every corner). The sign-off STA extracts every corner with
# its own rule set (flow/orfs/rcx.tcl); tests/signoff.sh compares both with the spec.
export RCX_RULES = $(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules

#-----------------------------------------------------
# Finish
#-----------------------------------------------------
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export PWR_NETS_VOLTAGES ?= VDD $(TPL_VDD)
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
