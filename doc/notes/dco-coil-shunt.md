# DCO: coil end resistors drew tail current

The first coil model put its substrate loss as a plain resistor from each end to vss. The tank
sits at about 0.75 V, so the two 1.4 kOhm resistors took about 1 mA of the 4 mA tail at DC.
The end shunt is now an oxide capacitance in series with a substrate resistance, equal to the
intended capacitance and resistance at 3.2 GHz, and Q is checked at 10, 11 and 12 by AC analysis.
