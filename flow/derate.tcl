# ------------------------------------------------------------------------------
# derate.tcl  derate and input drive of the control logic
# ------------------------------------------------------------------------------
# Sourced by the SDC and again after the SDC of every stage, because the
# flow's write_sdc keeps neither of them.
set derate_early 0.95
set derate_late  1.05

set_timing_derate -early $derate_early
set_timing_derate -late  $derate_late
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {CLK RST_N EVENT PEDESTAL}]

puts "imtick timing derate: early $derate_early late $derate_late"
