# Divider testbench: false failures in slow trials

The minimum-frequency search first let the time step grow to a hundredth of the clock period,
and a 1 MHz trial at tt counted one extra crossing of state1, while 0.1 MHz passed (schematic).
A rerun of the same trial with steps of at most 1 ns divided correctly, so the failure came from
trapezoidal steps of 10 ns after sharp edges, not from the circuit. The bench now caps the step
at 1 ns and stops the search at 10 MHz, far below the 780 MHz the loop can reach.
