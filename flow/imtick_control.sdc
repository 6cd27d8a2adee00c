# ------------------------------------------------------------------------------
# imtick_control.sdc  clocks, ports and derate of the control logic
# ------------------------------------------------------------------------------
current_design imtick_control

set clk_period       1000.0
set pulse_period      100.0
set pulse_high         50.0
set port_budget       200.0
set output_load        0.005

# ------------------------------------------------------------------ clocks
create_clock -name CLK -period $clk_period [get_ports CLK]

# The one-shot pulses are 67 to 72 ns wide at the corners, and two pulses are
# at least a pedestal and a comparator delay apart, so 50 ns high and 50 ns
# low are shorter than either.
create_clock -name EVENT    -period $pulse_period -waveform [list 0 $pulse_high] [get_ports EVENT]
create_clock -name PEDESTAL -period $pulse_period -waveform [list 0 $pulse_high] [get_ports PEDESTAL]

# The comparator and the pedestal one-shot run free of the clock. Their
# crossings are ordered by the sequence (one owner register samples the event
# domain), which the logic testbenches check, not timing.
set_clock_groups -asynchronous -group CLK -group EVENT -group PEDESTAL

# ------------------------------------------------------------------ ports
set_input_delay  $port_budget -clock CLK [get_ports RST_N]
set_output_delay $port_budget -clock CLK [all_outputs]
set_load         $output_load [all_outputs]

# ------------------------------------------------------------------ derate
source $::env(IMTICK_FLOW)/derate.tcl

# Sourced again after the tree is built, when the clocks must stay propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
