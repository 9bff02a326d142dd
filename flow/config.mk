# March C- engine on sky130hd through the kit's stock flow (flow/run.sh sets the paths)
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT     := $(abspath $(FLOW_DIR)/..)
SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = march_cm
export DESIGN_NICKNAME = march_cm
export PLATFORM        = sky130hd

export MARCH_RTL          ?= $(ROOT)/rtl/march_cm.sv
export VERILOG_FILES       = $(MARCH_RTL)
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)/march_cm.sdc

# repair both corners; synthesis maps at tt. At 1.6 V the cells are slower cold than at 100 C
# (0.29 against 0.83 ns of setup slack on one layout), so the slow corner is the cold one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# over-fix so that sign-off, one corner at a time, keeps positive slack
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# small die
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export CORE_MARGIN      = 2

export NUM_CORES = 2
export OR_SEED   = 1
