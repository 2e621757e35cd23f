# ==============================================================================================
# tubil_ctrl.sdc                               Clocks and port budgets of the loop logic
# ==============================================================================================

set ref_period 9.756

# ---------------------------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------------------------

# 102.5 MHz, the fastest reference accepted
create_clock -name ref_clk -period 9.756 [get_ports ref_clk]

# TSPC divide-by-8 output, at the reference's rate in lock
create_clock -name div_clk -period 9.756 [get_ports div_clk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------------------------

set register_inputs [get_ports {rst_n reg_sel reg_write reg_addr[*] reg_wdata[*]}]
set analog_inputs   [get_ports {early slip div_state[*]}]
set analog_outputs  [get_ports {band[*] fine[*] ilfd[*] div_rst_n en_bias en_dco en_slip_div2 en_checker}]
set status_outputs  [get_ports {reg_rdata[*] lock slip_flag gear state[*]}]

# bbpd, slip_comp and the TSPC end in an inverter of 0.84/1.68 um, about the kit's inv_2
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2     -pin Y $analog_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2     -pin X $register_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4  -pin X [get_ports {ref_clk div_clk}]

# Each output meets an input buffer of its own and up to about 300 um of wire
set_load 0.05 [all_outputs]

set_max_fanout 20 [current_design]

# ---------------------------------------------------------------------------------------------
# Detector decision and slip
# ---------------------------------------------------------------------------------------------
# bbpd and slip_comp decide on the rising edge and settle within 2 ns at the slow corner; both are
# registered on the falling edge, which leaves 2.9 ns less setup and the tree.
set_input_delay -clock ref_clk -max 2.0 [get_ports {early slip}]
set_input_delay -clock ref_clk -min 0.2 [get_ports {early slip}]

# ---------------------------------------------------------------------------------------------
# Register port and reset
# ---------------------------------------------------------------------------------------------
# The host drives the register port and rst_n from flip-flops on the reference's rising edge,
# within 2 ns, and takes reg_rdata and the status on the next one, with 1 ns for its setup and wire.
set_input_delay  -clock ref_clk -max 2.0 $register_inputs
set_input_delay  -clock ref_clk -min 0.2 $register_inputs
set_output_delay -clock ref_clk -max 1.0 $status_outputs
set_output_delay -clock ref_clk -min 0.0 $status_outputs

# ---------------------------------------------------------------------------------------------
# Codes and enables to the analog blocks
# ---------------------------------------------------------------------------------------------
# Each must reach its block within 3.5 ns of the edge that launches it, so that a new fine code
# has passed the DAC (0.16 ns at most in the block tables) before the detector's next decision,
# 4.88 ns after the falling edge. The loop registers and the sequencer launch on the falling
# edge, div_rst_n on the rising edge, and en_bias and en_dco are tied.
set code_budget 3.5

set falling_outputs [get_ports {band[*] fine[*] ilfd[*] en_slip_div2 en_checker}]
set_output_delay -clock ref_clk -clock_fall -max [expr {$ref_period - $code_budget}] $falling_outputs
set_output_delay -clock ref_clk -clock_fall -min 0.0                                $falling_outputs
set_output_delay -clock ref_clk             -max [expr {$ref_period - $code_budget}] [get_ports div_rst_n]
set_output_delay -clock ref_clk             -min 0.0                                [get_ports div_rst_n]

# ---------------------------------------------------------------------------------------------
# Divided-clock crossing
# ---------------------------------------------------------------------------------------------
# The divided count is read at least two eighths of a divided period (2.44 ns) after its own edge,
# as told by div_state; 1.5 ns from register to register leaves 0.9 ns for div_clk's tree. The
# state bits are Gray and must land within one eighth (1.22 ns) of each other.
set_input_delay -clock div_clk 0.0 [get_ports {div_state[*]}]

set_max_delay 1.5 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {div_state[*]}]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# div_rst_n holds the divider, and so div_clk, still until well after rst_n is released
set_false_path -from [get_ports rst_n] -to [get_clocks div_clk]
