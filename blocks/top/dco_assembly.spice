* ==============================================================================================
* dco_assembly.spice                      DCO core, band bank, DAC and coil
* ==============================================================================================

.subckt dco_assembly vdd vss tp tn vbp en b5 b4 b3 b2 b1 b0 d6 d5 d4 d3 d2 d1 d0
xcore vdd vss tp tn ct vbp vtune en dco_core
xbank vdd vss tp tn b5 b4 b3 b2 b1 b0 dco_bank
xdac  vdd vss d6 d5 d4 d3 d2 d1 d0 vtune dco_dac
xcoil vdd vss tp tn ct coil_dco
.ends dco_assembly
