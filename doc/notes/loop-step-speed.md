# Loop bench: step run speed

The step run needs about 33 reference cycles of the whole transistor deck within 12 CPU-minutes,
at 50 time steps a DCO cycle (6.25 ps). The first ten-cycle run had taken about 25 CPU-seconds a
cycle on a busy machine, which would give about 14 CPU-minutes. Four option sets were run on the
same deck for the first 30 ns at tt (no reference yet, the DCO and dividers running); the table
gives what ngspice's `rusage all` reported and the process's CPU time. The first three rows ran
one after another in one quieter spell; bypass=1 ran in a busier spell before it, next to a run
of klu alone.

| Options | Time points | Newton iterations | CPU (s) | DCO edge at 30 ns against the first row |
|---|---:|---:|---:|---:|
| method=trap (sparse solver) | 4891 | 16171 | 34.6 | 0 |
| method=trap klu | 4891 | 16171 | 27.2 | 0.00 ps |
| method=trap klu abstol=1e-9 vntol=1e-5 | 4891 | 15134 | 27.8 | 0.04 ps |
| method=trap klu bypass=1 | 4890 | 16237 | not timed alone; device load 27 s against 38 s for klu alone in the same spell | 2.2 ps |

The time step is set by the 6.25 ps limit, not by the truncation error, so looser tolerances
save nothing. KLU takes a fifth off with identical edges, and the step run uses it. bypass=1 skips
device evaluations whose terminal voltages moved less than the tolerances, and moved the DCO by
70 ppm (2.2 ps over 30 ns, about two fine codes), so it is not used. With KLU the step run of
10 + 30 cycles after a 30 ns start took 617 CPU-seconds at tt (about 10.3 CPU-minutes, on a
machine with every core busy), and runs of 10 + 23 cycles took 533 and 595 CPU-seconds.
