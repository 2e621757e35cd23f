# ==============================================================================================
# decision_path.tcl                            OpenSTA check of the decision path, slow corner
# ==============================================================================================

read_liberty $env(LIBERTY)
read_verilog $env(BUILD)/tubil_ctrl.v
link_design tubil_ctrl

# 102.5 MHz, the highest reference; the divided clock is asynchronous to it
create_clock -name ref -period 9.756 [get_ports ref_clk]
create_clock -name divided -period 9.756 [get_ports div_clk]
set_clock_groups -asynchronous -group ref -group divided

# detector decision settles 2 ns after the rising edge
set_input_delay 2.0 -clock ref [get_ports early]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

puts "== decision path: early to the falling-edge registers"
report_checks -from [get_ports early] -path_delay max -fields {slew cap} -digits 3
puts "== worst register path of the whole logic"
report_checks -path_delay max -digits 3
puts "== hold"
report_checks -path_delay min -digits 3

set decision [get_property [lindex [find_timing_paths -from [get_ports early] -path_delay max] 0] slack]
set worst    [worst_slack -max]
set hold     [worst_slack -min]

# The same path with early driven by one buf_8, before the flow builds its buffer tree
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_8 -pin X [get_ports early]
puts "== decision path, early driven by sky130_fd_sc_hd__buf_8"
report_checks -from [get_ports early] -path_delay max -fields {slew cap} -digits 3
set driven [get_property [lindex [find_timing_paths -from [get_ports early] -path_delay max] 0] slack]

puts [format "decision_slack_ns = %.3f" $decision]
puts [format "decision_slack_driven_ns = %.3f" $driven]
puts [format "worst_setup_slack_ns = %.3f" $worst]
puts [format "worst_hold_slack_ns = %.3f" $hold]
exit
