# ------------------------------------------------------------------------------
# pdn.tcl  power grid of the control logic
# ------------------------------------------------------------------------------
# The block sits inside the converter's own supply wiring, so it takes no
# core ring: Metal1 rails and TopMetal1 straps, which are its supply pins.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1}    -width {0.44}  -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {37.8} -offset {9.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
