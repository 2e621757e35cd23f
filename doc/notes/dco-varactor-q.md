# DCO: kit varactor Q too low at 3.2 GHz

sky130_fd_pr__cap_var_lvt was the first choice for the fine varactors. Its model gives Q of 2
to 3.5 at 3.2 GHz in the high-capacitance state (w=10 l=0.5) because of its well and gate
series resistance, and about 12 even with short fingers, which would have cost most of the swing
margin. The varactors are now kit NMOS devices in inversion mode, whose model has Q above 300.
