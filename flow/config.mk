# ==============================================================================
# config.mk              OpenROAD flow settings of sar_ctrl on ihp-sg13g2
# ==============================================================================

export DESIGN_NAME        = sar_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# The platform carries older copies of the slow and fast libraries, so the
# kit's own are named here. Synthesis keeps the platform's typical library.

STDCELL_LIB               = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The platform's power ring needs a core of 100 um placed 20 um inside the die.

export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty limits every cell to a fanout of 8, the tree's buffers included.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export MAKE_TRACKS        = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
