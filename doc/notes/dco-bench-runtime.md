# DCO bench: run time

The first full bench took 400 CPU-seconds a corner. Three causes were found. `reset` after
`alterparam` re-expands the kit's models, about 2 s a run, so the bench changes codes with
`alter` on its sources instead. Eight-period windows were longer than the band edges need, so
the short runs time 3 periods from the first crossing after the kick, which reads within 1 MHz
of a settled run. A behavioural resistor model in the bank cost 5 s a run and was replaced.
The bench now runs in about 135 CPU-seconds at tt.
