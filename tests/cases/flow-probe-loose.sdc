# ==============================================================================================
# flow-probe-loose.sdc                         Probe netlist at a period with room to spare
# ==============================================================================================
# Setup slack near 20 - 5 = 15 ns and hold slack near 1 ns, less the flip-flop's own times. The
# outputs' minimum delay of 5 ns keeps their hold checks 5 ns clear.

create_clock -name clk -period 20.0 [get_ports clk]

set_input_delay  -clock clk -max  5.0 [get_ports d]
set_input_delay  -clock clk -min  1.0 [get_ports d]
set_output_delay -clock clk -max  0.0 [get_ports {q r s}]
set_output_delay -clock clk -min  5.0 [get_ports {q r s}]

set_load 0.005 [get_ports {q r s}]
set_max_fanout 2 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
