# slip_comp: false decisions from a coarse time step

With a 0.5 ns or 100 ps maximum step the comparator ramp gave trip points that wandered by several
mV and decisions that alternated near the threshold, even with the hysteresis removed (schematic,
comparator ramp probe, tt). The regeneration starts from a few mV, and a step that spans the first
100 ps of evaluation does not resolve it. At ff with a 1.75 V input common mode, where the latch is
fastest, a 50 ps step still made the comparator alternate, and in bench checker it showed 4.4 mV
of the 12.7 mV hysteresis. At 25 ps and below the trip points agree with a 2 ps run within
0.1 mV, so the hysteresis ramp runs at 25 ps and the chain runs at 12.5 ps.
