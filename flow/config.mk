# ---------------------------------------------------------------------------
# config.mk    ORFS design settings for the controller
# ---------------------------------------------------------------------------

CONTROLLER_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
CONTROLLER_ROOT := $(patsubst %/,%,$(dir $(CONTROLLER_FLOW)))

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = controller_top
export DESIGN_NICKNAME    = controller
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CONTROLLER_ROOT)/rtl/controller.sv \
                            $(CONTROLLER_ROOT)/rtl/controller_top.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CONTROLLER_FLOW)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script finds the
# constraints under this name.
export CONTROLLER_SDC     = $(CONTROLLER_FLOW)/constraint.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(CONTROLLER_FLOW)/make_tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# Liberty limits every net to a fanout of 8, the clock tree's too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(CONTROLLER_FLOW)/post_cts.tcl

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------

export FASTROUTE_TCL      = $(CONTROLLER_FLOW)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED            = 1
