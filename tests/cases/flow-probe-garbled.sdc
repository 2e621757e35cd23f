# ==============================================================================================
# flow-probe-garbled.sdc                       Probe constraints cut off in a command
# ==============================================================================================

create_clock -name clk -period 2.0 [get_ports clk]

set_input_delay -clock clk -max 5.0 [get_ports d
