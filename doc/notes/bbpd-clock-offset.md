# Phase detector: offset from the clock buffer

The first detector fed ip and in straight to the StrongARM input pair while the reference passed
through a two-inverter buffer, and the bench found the decision flipping with the div edge 157 ps
after the reference edge (tt, schematic). The buffer delay and the latch's integration both moved
the effective sampling instant late. Two inverters of the same sizes as the clock buffer now sit
in front of each input, so the buffer delays cancel and only the latch's aperture remains: the
offset fell to about -55 ps at tt. The remaining offset is static and is handed to the loop model.
