# ------------------------------------------------------------------------------
# config.mk: OpenROAD flow settings of the test-mode controller
# ------------------------------------------------------------------------------

TESTCTL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
TESTCTL_ROOT := $(abspath $(TESTCTL_FLOW)/..)
TESTCTL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = nanbgr_testctl
export DESIGN_NICKNAME = nanbgr_testctl
export PLATFORM        = sky130hd
export NUM_CORES      ?= 2

export VERILOG_FILES       = $(TESTCTL_ROOT)/rtl/nanbgr_testctl.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(TESTCTL_FLOW)/nanbgr_testctl.sdc
export TESTCTL_SDC         = $(TESTCTL_FLOW)/nanbgr_testctl.sdc

# Floorplan
# met5 straps repeat every 27.2 um, so the die must hold at least two.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# Corners: the kit's ss, -40 C, 1.60 V and ff, -40 C, 1.95 V libraries, the
# nearest it has to VDDL 1.62 V and 1.98 V
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(TESTCTL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(TESTCTL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair after the clock tree
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TESTCTL_FLOW)/post_cts.tcl
