# Loop bench: whole transistor deck exceeds 30 CPU-minutes a corner

The whole deck at tt, with every block as transistors, ran at 78 to 90 time steps per second of
CPU, so a 3 us run from preset codes at 50 steps a DCO cycle would take about 90 CPU-minutes a
corner, three times the 30-minute limit. KLU, `bypass=1` and looser tolerances did not close the
gap. The bench therefore uses the specification's two-run form: a settling run with a
behavioural DCO and divide-by-32 fitted at the corner (2.3 to 2.6 CPU-minutes for 3 us), and
ten reference cycles on transistors started in lock (4.1 to 4.4 CPU-minutes for 123 ns). With
the preset search the whole bench takes 8.0 to 8.2 CPU-minutes at each corner.
