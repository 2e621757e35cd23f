# ==============================================================================================
# flow-probe-tight.sdc                         Probe netlist at a period it cannot meet
# ==============================================================================================
# d settles 5 ns after an edge of a 2 ns clock and may change 2 ns before one, so setup slack is
# near -3 ns and hold slack near -2 ns, less the flip-flop's own times. The outputs' minimum
# delay of 5 ns keeps their hold checks 5 ns clear.

create_clock -name clk -period 2.0 [get_ports clk]

set_input_delay  -clock clk -max  5.0 [get_ports d]
set_input_delay  -clock clk -min -2.0 [get_ports d]
set_output_delay -clock clk -max  0.0 [get_ports {q r s}]
set_output_delay -clock clk -min  5.0 [get_ports {q r s}]

set_load 0.005 [get_ports {q r s}]
set_max_fanout 2 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
