# Loop bench: starting the tanks from preset voltages

A first rate probe forced the DCO tank nodes 0.6 V apart with `.ic` and stopped at time zero with
"Timestep too small". The initial operating point treats each coil as a short, so a forced voltage
across a coil with almost no series resistance asks for an unbounded coil current. The loop bench
now offsets each tank node by only ±20 mV about its operating-point common mode. Through the coil's
series resistance of a few ohms this starts the tank with a coil current of a few milliamps, close
to its running current, and the DCO reaches full swing within a few nanoseconds.
