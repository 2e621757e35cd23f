# ==============================================================================================
# config.mk                                    OpenROAD flow settings of the loop logic
# ==============================================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
include $(RTL_DIR)/sources.mk

LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------------------------

export DESIGN_NAME        = tubil_ctrl
export DESIGN_NICKNAME    = tubil_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,$(RTL_SOURCES))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/tubil_ctrl.sdc

# ---------------------------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------------------------
# The kit's extremes nearest 1.71 to 1.89 V and -40 to 125 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------------------------

# Map adders through Yosys's carry-lookahead form; the platform's full-adder cells make ripple
# chains that miss the slow corner by several ns. Map at the slow Liberty, which the platform's
# own setting would replace with the typical one.
export SYNTH_ARGS             = -noabc
export ADDER_MAP_FILE         =
export ABC_CLOCK_PERIOD_IN_PS = 9756
override export LIB_FILES     = $(SLOW_LIB_FILES)

# ---------------------------------------------------------------------------------------------
# Floorplan, placement and repair
# ---------------------------------------------------------------------------------------------

export CORE_UTILIZATION             = 40
export PLACE_DENSITY                = 0.55
export TNS_END_PERCENT              = 100
export HOLD_SLACK_MARGIN            = 0.10
export CTS_CLUSTER_SIZE             = 16
export SKIP_INCREMENTAL_REPAIR      = 1
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_GLOBAL_ROUTE_TCL        = $(FLOW_DIR)/global_route_repair.tcl

# One site of padding each side in detailed placement: without it two nets broke the antenna
# rule after detailed routing, with the router's repair after it off.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
