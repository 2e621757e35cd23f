# Slip bench: CPU time over budget with the extracted ILFD

The design review's budget for bench slip is 15 CPU-minutes a corner. The first plan ran the
logic at 100 MHz from its preset start (about 37 cycles to TRACK), searched the kept code's lower
edge before the forced code's (20 lock trials), and drove the runs at 6.25 ps steps (50 a DCO
cycle). With the drawn ILFD in tubil.toml the bench simulates its extracted netlist: 318 device
instances and 187 capacitors against about 35 instances in the schematic, since the fixed
capacitors and the pair are drawn as single fingers. A 30 ns probe of the edge deck took 12.6 s
of analysis with the extracted ILFD and 8.6 s with KLU (15.6 ps steps, tt), and the first edge
search ran at 0.77 ns of simulated time a CPU-second at 6.25 ps steps.

Three changes cut the work without touching the step: a start train of 32 reference edges 2 ns
apart takes the logic through its writes and most of ACQUIRE's lock window, which removes about
300 ns from each forced run; the forced code is chosen from two free-running probes and a nominal
3.5 % edge, so only its own edge is searched (9 trials); and both decks use KLU.

The bench still took 1671 to 3542 CPU-seconds a corner on that extraction, two to four times the
budget. The configuration now simulates the project's merged extraction (34 transistors, every
capacitor of Magic's kept), on which the same ss case took 68 s for the preset search and 100 s
for the edge search against 261 s and 491 s, and the whole bench, with the hold-edge search of 17
trials, 754 s at ss (design note "Slip bench: forced ILFD code to the slip flag", section 5).
