# Sources are found from this file's folder, so the flow runs from any work folder.
HOWL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HOWL_ROOT := $(abspath $(HOWL_FLOW)/..)

export PLATFORM    = asap7
export DESIGN_NAME = pllctl

# SOURCES
export VERILOG_FILES      = $(addprefix $(HOWL_ROOT)/rtl/, pllctl_pkg.sv integrator.sv dsm.sv pfdhold.sv \
                              bandsearch.sv trim.sv lockdet.sv regs.sv sequencer.sv pllctl.sv)
export SDC_FILE           = $(HOWL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBRARIES AND CORNERS
# Low-threshold cells, as in the analog blocks. Synthesis maps at the slow corner, and the
# repair steps and the final timing see both the slow and the fast one.
export ASAP7_USE_VT    = LVT
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
# Placed loosely, because at 45% the detailed router needed a long stubborn-tiles pass.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# REPAIR
# Hold is repaired 20 ps past zero, so the shift from the final extraction leaves it positive.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0
