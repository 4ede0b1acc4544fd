# ----------------------------------------------------------------------
# config.mk    ossra_cal through the kit's stock OpenROAD flow
# ----------------------------------------------------------------------

# Paths count from this file's own folder, wherever make runs.
OSSRA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
OSSRA_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design

export DESIGN_NAME        = ossra_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(OSSRA_FLOW)/../rtl/ossra_cal*.sv))
export SDC_FILE           = $(OSSRA_FLOW)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners

# Slow is below the 1.71 V and fast above the 1.89 V of the supply range.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(OSSRA_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(OSSRA_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# ---------------------------------------------------------------- floorplan and placement

export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.45

# ---------------------------------------------------------------- routing

# Global routing has already found every pin's access points, and finding
# them again costs the detailed router a minute on sky130hd.
export DETAILED_ROUTE_ARGS = -no_pin_access -or_seed 1 -verbose 1

# ---------------------------------------------------------------- run

export NUM_CORES          = 2
