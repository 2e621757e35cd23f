# ILFD and DCO swing at the bias crossings

## 1. Runs

Design review R16: the constant-gm bias gives 62 uA slow and cold and 150 uA fast and hot at
1.71 V, against 100 uA at tt (design note "Bias: unit current against temperature"), and every
tail current with it. Benches dco and ilfd were run once at the two crossings, outside CI, with the
corners of benches/crossings/ilfd-crossings.toml, which `make crossings-ilfd` runs.

| Crossing | Process | Temperature | Supply | Coil Q | Resistors, capacitors |
|---|---|---:|---:|---:|---|
| slow_cold | ss | -40 C | 1.71 V | 10 | high, high |
| fast_hot | ff | 125 C | 1.71 V | 12 | low, low |

The runs were `signoff sim` of scratch copies of that configuration, whose bench ilfd called the
binary built from commit 6d056f7 (the target itself was not run):

- bench ilfd at each crossing, on the extracted ILFD of 03:55 UTC (wiring 781.7 fF) with its
  fingers merged and every other block's schematic;
- bench dco at both crossings with `--schematic --samples 0`, so the ILFD that loads the DCO was
  its schematic there.

## 2. DCO swing

The DCO's differential peak swing is listed below: bench dco's swing_v (the lesser of the runs at
band 0, fine 0 and band 63, fine 127) and bench ilfd's swing at the band nearest each target, fine
code 64. The tt, ss and ff columns of bench ilfd come from design note "ILFD bench: results".

| Figure | slow_cold | fast_hot | tt | ss | ff |
|---|---:|---:|---:|---:|---:|
| swing_v at the range ends, bench dco (V) | 0.841 | 1.665 | | | |
| swing at 3.12, 3.20, 3.28 GHz, bench ilfd (V) | 0.858, 0.868, 0.901 | 1.666, 1.676, 1.684 | 1.215 to 1.243 | 1.178 to 1.243 | 1.223 to 1.230 |
| band range, bench dco (GHz) | 2.923 to 3.378 | 3.089 to 3.415 | | | |
| least band overlap, bench dco (steps) | 1.10 | 2.03 | | | |

Slow and cold, the swing at the targets is 27 % under ss's, and 0.84 V at the range ends: 5 % above
the 0.8 V that the plan sets for the ILFD's injection. Fast and hot it is 37 % over tt's.

## 3. ILFD locking range

Bench ilfd's figures at the crossings are listed below, in the form of design note "ILFD bench:
results".

| Crossing | Target (GHz) | Band | Map code | Passing codes | Kept code | Below (%) | Above (%) | Free-running swing (V) |
|---|---:|---:|---:|---|---:|---:|---:|---:|
| slow_cold | 3.12 | 34 | 7 | 2 to 10 | 6 | 3.96 | 3.30 | 0.171 |
| slow_cold | 3.20 | 45 | 10 | 6 to 13 | 10 | 3.07 | 4.39 | 0.194 |
| slow_cold | 3.28 | 56 | 12 | 8 to 15 | 12 | 3.66 | 3.78 | 0.207 |
| fast_hot | 3.12 | 3 | 0 | 0 to 7 | 3 | 3.28 | 3.05 | 0.557 |
| fast_hot | 3.20 | 21 | 4 | 3 to 11 | 7 | 3.17 | 3.08 | 0.587 |
| fast_hot | 3.28 | 37 | 8 | 7 to 14 | 10 | 3.44 | 2.77 | 0.630 |

The summary figures and the CPU time of each run are listed below.

| Figure | slow_cold | fast_hot |
|---|---:|---:|
| ilfd.lr_side_min_pct (row ilfd_range, at least 1.5) | 3.07 | 2.77 |
| ilfd.hb_err_pct (stretch row ilfd_estimate, at most 20) | 40.1 | 21.9 |
| bench ilfd CPU (s) | 404 | 384 |
| bench dco analysis time (s) | 119 | 112 |

## 4. Findings

The locking range holds at both crossings, 1.27 points or more over the row. Slow and cold it is
wider than at ss (3.07 % against 2.77 %) although the drive is 27 % weaker; the ILFD's own
free-running swing falls there too (0.17 to 0.21 V), and the tail current itself was not measured.
Fast and hot, as at ss, the least side (2.77 %) is under the plan's 3.0 %, which adds 1.0 % for
centring and 0.5 % of slack to the row; the bench's side is taken about the injected frequency at
the kept code, so it already carries the centring error. No bias or tail change is needed for the
row.

Two margins are thin and are left to the benches that own them:

- Slow and cold, the ILFD's free-running swing is 0.17 to 0.21 V against 0.34 to 0.39 V at tt, and
  the DCO swing is 5 % over the plan's 0.8 V. Neither the ILFD's locked swing into div2_cml, nor the
  prescaler and checker, were run at the crossings.
- Fast and hot, the DCO runs high (band 3 for 3.12 GHz) and the map's code sits at the low end of
  the passing run: code 0 of the run 0 to 7 at 3.12 GHz, code 4 of 3 to 11 at 3.20 GHz. A run one
  code higher at 3.12 GHz would leave the map's code outside it, and CENTRE would fail its try. A
  tail current that holds over temperature (review R16's resistor mix) would narrow the DCO's swing
  spread, and a map with a code of margin at the low bands would cover this one.
