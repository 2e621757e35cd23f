# div2_cml did not divide

The first div2_cml (4 um data pairs, 6 um clock pairs, clock gates biased at 1.0 V) held its
outputs balanced after a start-up kick. The data pairs needed 0.8 V of gate drive at 0.3 mA, so
the clock pairs' sources fell to 0.19 V, the tails left saturation, and the hold pairs' loop gain
was near 1.15. The data pairs are now 12 um, the clock pairs 16 um and the clock bias 1.1 V: the
tails sit at 0.40 V and the output swings 0.44 V differential peak at 800 MHz.
