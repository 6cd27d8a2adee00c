# ------------------------------------------------------------------------------
# config.mk  ORFS configuration of the control logic
# ------------------------------------------------------------------------------
export IMTICK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
IMTICK_ROOT := $(abspath $(IMTICK_FLOW)/..)
KIT_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------- design
export DESIGN_NAME        = imtick_control
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(IMTICK_ROOT)/rtl/imtick_control.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -DIMTICK_KIT_CELLS
export SDC_FILE           = $(IMTICK_FLOW)/imtick_control.sdc

# The post-CTS script sources the constraints again, when SDC_FILE is unset
export IMTICK_SDC         = $(IMTICK_FLOW)/imtick_control.sdc

# The derate is applied again after the SDC of every stage (stage.tcl)
export LAYER_PARASITICS_FILE = $(IMTICK_FLOW)/stage.tcl

# ----------------------------------------------------------------- corners
# The kit's own Liberty, slow and fast, both repaired by the flow
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES          = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 60
export PLACE_DENSITY      = 0.70

# No core ring (pdn.tcl), so the pins need only a small margin
export PDN_TCL            = $(IMTICK_FLOW)/pdn.tcl
export CORE_MARGIN        = 4

# The platform's tracks miss the cell grid, which triples the routing time
export MAKE_TRACKS        = $(IMTICK_FLOW)/make_tracks.tcl
export FASTROUTE_TCL      = $(IMTICK_FLOW)/fastroute.tcl

# ----------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Timing is repaired after the tree with the constraints sourced again, so
# that the clocks are propagated through the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(IMTICK_FLOW)/post_cts.tcl

# ----------------------------------------------------------------- finish
# No decap cells in the fill, which the detailed router leaves unclean
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
