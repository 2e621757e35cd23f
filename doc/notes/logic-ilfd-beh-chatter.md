# Behavioural loop: ILFD stand-in stalled the time step

The first behavioural loop run did not reach 100 ns in 10 minutes: ngspice was taking steps of a
few femtoseconds from the start. Until the logic's first output the DCO stand-in was disabled, so
the injection sat exactly on the ILFD comparator's threshold (vdd/2) and rounding noise toggled
the divide-by-2 at every time point, each toggle adding breakpoints. The injection is now biased
50 mV below the threshold, and the logic's enables are valid at the operating point. The 3 us run
takes about 150 s of CPU.
