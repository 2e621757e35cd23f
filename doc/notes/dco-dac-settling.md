# DCO: DAC settling missed 2 ns at ss

With 9 kOhm unit resistors and 7.2 um varactors as load, a full-scale falling step settled to
half an LSB in 2.22 ns at ss, because the varactor channels hold more charge as vtune approaches
0 V. The unit resistor is now 6 kOhm (shunt 2.3 kOhm). With the final 6.7 um varactors, falling
steps settle in 1.35, 1.67 and 1.11 ns at tt, ss and ff, and rising steps faster. The cost is up
to 0.39 mA of ladder current at code 127.
