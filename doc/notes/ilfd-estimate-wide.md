# ILFD bench: harmonic-balance estimate wider than the transient

The stretch row ilfd_estimate (at most 20 %) is missed at every corner: bench ilfd's two-term
estimate of the kept code's locking range is 19 to 46 % wider than the range that the same bench
finds by transient bisection at the same code and drive. The runs of design note "ILFD bench:
results" give the figures below, as the full range in drive frequency.

| Corner | Target (GHz) | Kept code | Transient (MHz) | Estimate (MHz) | Error (%) |
|---|---:|---:|---:|---:|---:|
| tt | 3.12 | 6 | 223.4 | 282.2 | 26.3 |
| tt | 3.20 | 9 | 221.3 | 283.2 | 28.0 |
| tt | 3.28 | 12 | 234.0 | 285.2 | 21.9 |
| ss | 3.12 | 6 | 187.4 | 274.1 | 46.3 |
| ss | 3.20 | 9 | 192.7 | 269.9 | 40.1 |
| ss | 3.28 | 12 | 203.3 | 273.7 | 34.6 |
| ff | 3.12 | 4 | 224.3 | 280.2 | 24.9 |
| ff | 3.20 | 8 | 236.2 | 281.7 | 19.3 |
| ff | 3.28 | 11 | 237.3 | 285.5 | 20.3 |

The cause is the one found in design note "Harmonic-balance estimate of the ILFD locking range",
section 6: the paper's product form, a tail current that scales one fixed pair curve, cannot show
the pair's curve widening with its current; there the estimate was 18 to 23 % wide at tt. The
error grows where the ILFD's own swing is small (0.26 to 0.34 V free-running at ss against 0.39 to
0.42 V at ff), that is where the injection is strongest against the tail's quiescent current. The
estimate is also symmetric about the free-running frequency, while the transient edges are not
(ss, 3.12 GHz: 3.22 % below and 2.79 % above the injected frequency, free-running at 3.110 GHz).

The transient side is read conservatively: its edge is the last drive that passed, at most one
step of the bisection (under 0.09 % of the drive) inside the first that failed, and a drive whose
pull-in outlasts three windows counts as a fail. That narrows the transient range by a few per
cent of it, far less than the error.

The row stays a listed miss. The pair-family estimate of that note (section 7), beyond the paper,
gave ±3.64 % against the transient's +3.59 and −3.73 % in its one-off check at tt; it is not the
two-term estimate that the row names, and the bench does not run it.
