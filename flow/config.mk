# search logic on sg13g2_stdcell

export DESIGN_NAME = search_logic
export PLATFORM = ihp-sg13g2
export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/search_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/search_logic.sdc

# small block: the power ring wants a core of 100 um or more
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export OR_SEED = 1
