# DCO bench: starting the tank

`.ic` on tp and tn put 1.3 V across the coil, which is a short at DC, so the operating point
carried hundreds of mA through the inductors and the run took over 10 ns to settle. The bench
now starts from the operating point and kicks the tank with a 20 mA, 40 ps differential current
pulse, which lands near the final swing within one period. The first rising crossing of
tp - tn can fall inside the kick itself, so every crossing is counted from 100 ps.
