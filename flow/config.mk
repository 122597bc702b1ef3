# ---------------------------------------------------------------------------
# config.mk   ORFS configuration of the SAR control
# ---------------------------------------------------------------------------

QUACOL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
QUACOL_ROOT := $(patsubst %/,%,$(dir $(QUACOL_FLOW)))
QUACOL_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = quacol_sar
export DESIGN_NICKNAME    = quacol_sar
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(QUACOL_ROOT)/rtl/quacol_sar.sv
export SDC_FILE           = $(QUACOL_FLOW)/quacol_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The stock flow repairs one corner unless both are given. The kit's Liberty
# at 1.60 V, 100 C and 1.95 V, -40 C bound the column's 1.71 to 1.89 V and
# -40 to 85 C.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(QUACOL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(QUACOL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55
