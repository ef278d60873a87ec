# ==============================================================================
# config.mk   Stage logic in the kit's OpenROAD flow
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME   = stage_logic
export PLATFORM      = sky130hd
export VERILOG_FILES = $(ROOT_DIR)/rtl/stage_logic.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# The reference clock written after global routing drops the waveform, and
# the later steps would time ph2 rising at 0 ns. Read the constraints again.
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 52 52
export CORE_AREA     = 10 10 42 42
export PLACE_DENSITY = 0.60

# The selects leave their gates directly. An output buffer would add 0.6 ns
# at the slow corner to the 2.0 ns select budget.
export DONT_BUFFER_PORTS = 1

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The select gates are taken off the clock tree after it is built, so the
# step's own timing repair is moved behind that change.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES = 2
