# Loop bench: step run started off the transistor loop's threshold

The first step run at tt started 5 ps early of the settling run's lock point (48.4 ps), at
43.4 ps. Every decision of the ten counted cycles was early while the time error rose from 43.4
to 50.0 ps, so the run of equal decisions reached eight just before the step, and the logic's
boost (eight fine codes and one band code) fired at the step's edge. The time error then ran to
94 ps, and the level before the step was a ramp: the measured return of 0.54 cycles meant
nothing. Decisions of the same run placed the transistor loop's own threshold between 57.3 ps
(early) and 69.5 ps (late), about 15 ps later than the settling run's lock point, because the
settling run's behavioural divider drives the detector with ideal complementary edges and the
TSPC divider does not.

The step run now records the detector's decision at every reference edge and takes the loop's
threshold as the middle of the largest time error decided early and the smallest decided late;
an early decision more than 1 ps above a late one fails the run (a detector of the wrong
polarity). The first correction is judged against that threshold, and the model starts as far
from its own detector offset as the run from that threshold.

A second run started 10 ps late of the settling run's lock point, at 58.4 ps, and placed the
threshold between 59.4 ps (early) and 59.9 ps (late): the first error lay 1.3 ps from it, under
the 2 ps that the correction's sign needs, and the run failed on that. The step run now starts
5 ps late of the lock point, about 6 ps early of the threshold at tt. The same run returned
from the step in 17.3 cycles, since the logic boosts the fine code only after sixteen equal
decisions, and left 5.7 cycles after the return where ten are needed; the run after the step is
now 30 cycles.
