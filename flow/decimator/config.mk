# ---------------------------------------------------------------------------
# config.mk    Decimator through the stock flow on sky130hd
# ---------------------------------------------------------------------------

VENSIG_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LIBERTY     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = decimator
export DESIGN_NICKNAME    = decimator
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(VENSIG_ROOT)/rtl/decimator.sv
export SDC_FILE           = $(VENSIG_ROOT)/flow/decimator/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the adders are remapped into slow ripple chains
export SYNTH_ARGS         = -noabc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The flow repairs every listed corner, so both slow and fast are given.
# They are the kit's nearest views outside the supply range, 1.60 V at
# 100 C and 1.95 V at -40 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.6
