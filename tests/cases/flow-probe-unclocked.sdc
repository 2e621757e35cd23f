# ==============================================================================================
# flow-probe-unclocked.sdc                     Probe constraints without a clock
# ==============================================================================================

set_load 0.005 [get_ports {q r s}]
set_max_fanout 2 [current_design]
