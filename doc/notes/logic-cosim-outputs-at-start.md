# Logic: d_cosim outputs read 0 V at the operating point

ngspice's d_cosim holds every output at 0 until the logic's first evaluation, which comes after
the operating point, so a loop started from preset codes began with every code at 0 and the bias,
DCO and slip divider disabled. The cosim wrapper now sends each code as its XOR with its preset
and each enable inverted, so 0 is the reset state, and tubil_logic.spice decodes them with XSPICE
gates. An operating point of the wrapper alone shows the presets (band 34, fine 83, ILFD 9) and
the enables at vdd from time 0, with div_rst_n and lock low.
