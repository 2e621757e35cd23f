# ==============================================================================================
# probe_layout.tcl                             Places and routes the four-cell probe netlist
# ==============================================================================================

set platform $::env(FLOW_HOME)/platforms/sky130hd

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(PROBE_NETLIST)
link_design flow_probe

# ---------------------------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------------------------

initialize_floorplan -die_area {0 0 40 40} -core_area {5.52 5.44 34.5 34.0} -site unithd
source $platform/make_tracks.tcl

# ---------------------------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------------------------

set column 0
foreach name {capture spread_buffer out_q out_r out_s} {
    place_inst -name $name -location [list [expr { 8.0 + 5.0 * $column }] 10.88] -status PLACED
    incr column
}
detailed_placement
place_pins -hor_layers met3 -ver_layers met2

# ---------------------------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------------------------

set_routing_layers -signal met1-met4
global_route
detailed_route -or_seed 1 -droute_end_iter 10 -verbose 0

write_db $::env(PROBE_ODB)
