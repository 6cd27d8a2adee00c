# ------------------------------------------------------------------------------
# stage.tcl  parasitics and derate at every stage
# ------------------------------------------------------------------------------
# Given as LAYER_PARASITICS_FILE, the one hook that every stage sources after
# its SDC, so it stands in for the platform's setRC.tcl and then derates.
source $::env(PLATFORM_DIR)/setRC.tcl
source $::env(IMTICK_FLOW)/derate.tcl
