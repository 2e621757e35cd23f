# Phase detector: slow decision at slow and cold

At the slow-and-cold crossing (ss, -40 C, 1.71 V) the decision 1 ps from the flip point took
1.89 ns against the 2 ns limit, and the two bisections disagreed by 1.6 ps because the latch had
not settled when read (schematic). Near the flip point the input on one side is already off, so
that side's node hangs near 0.8 V, and the standard NMOS latch pair, whose threshold is close to
that, barely regenerated. The latch NMOS pair and the input pair are now nfet_01v8_lvt and the
tail is doubled: the worst decision over the corners and both crossings is now 1.45 ns (fast and
hot at 1.71 V), with 1.31 ns slow and cold.
