# Slip checker: never-flag cases at the locking edges

## 1. Cases

Design review R6 asks that an ILFD locked anywhere in its range never raise the slip flag, the
locking edges included, where the ILFD's phase against slip_div2 is farthest from the middle.
`make slip-never-flag` runs bench slip with `--never-flag` at tt, ss and ff, outside CI, each
corner under its own copy of the configuration. At each corner the bench searches both locking
edges of the preset's kept code (seven halvings of 0 to 8 % from its free-running frequency),
then makes one forced run with no forced code at each edge: the drive at the farthest frequency
that locked, the logic from its preset start into TRACK, and one whole slip window of 128
reference cycles. It prints the transitions of slip_comp's decisions in that window, the mean
filtered level, and whether the logic raised its flag (never_low_flag, never_high_flag,
never_flags). The target fails on a flag or a failed run.

## 2. Results

`make slip-never-flag` was run once in a clean clone of commit 15ac605 with the tail filter of
fbda332 (extracted ILFD with its fingers merged, every other block's schematic), at 05:38 to 06:12
UTC; it ended with status 0 at every corner. Its figures are listed below.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| Kept code | 9 | 9 | 8 |
| Lower edge, last locked / first not locked (GHz) | 3.09247 / 3.09046 | 3.09478 / 3.09279 | 3.08060 / 3.07860 |
| Upper edge, last locked / first not locked (GHz) | 3.32110 / 3.32310 | 3.29657 / 3.29857 | 3.31464 / 3.31664 |
| Transitions in the window, lower / upper edge | 0 / 0 | 0 / 0 | 0 / 0 |
| Mean filtered level, lower / upper edge (mV) | -169.8 / -159.3 | 122.0 / 176.6 | 174.7 / -114.3 |
| Slip flag raised | no | no | no |
| CPU time (s) | 1252 | 1348 | 1420 |

No locked case raised the flag, and every level lies more than 100 mV from the comparator's
threshold, against 12 mV of hysteresis. The level's sign differs between corners, since the
ILFD's phase against slip_div2 moves with the corner; either sign is a steady decision. The edges
are the ones that the search finds (acquisition edges); a locked ILFD holds lock somewhat beyond
them (design note "Slip bench: a locked ILFD holds lock past the edge that the search finds"), so
these runs test points just inside the range's ends.

## 3. Checker bench margin

Bench checker (benches/checker.sp, sine stand-ins for the DCO and the ILFD) cannot place its
ILFD stand-in at the real ILFD's edge phases, which only a transistor ILFD gives. It places the
stand-in at the nominal edge phases instead, 135 and 225 degrees behind slip_div2: slip_div2's
buffer puts the middle of the lock range near 180 degrees, and a divide-by-2's output moves at
most 45 degrees from the middle across its range. It prints the filtered level there and
checker.locked_margin_mv, the smaller distance of the two levels from the comparator's nearer
trip point (outside the hysteresis band is positive).

The checker bench gave the figures below (schematic, `signoff sim` of bench checker, one run a
corner).

| Figure | ss | tt | ff |
|---|---:|---:|---:|
| Level at 135 degrees (mV) | -186.4 | -179.2 | -153.2 |
| Level at 225 degrees (mV) | -173.5 | -176.2 | -158.1 |
| Hysteresis (mV) | 11.7 | 12.2 | 12.7 |
| Comparator offset (mV) | 0.002 | 0.001 | 0.001 |
| locked_margin_mv | 167.7 | 170.1 | 146.9 |
| Transitions in 32 cycles, worst locked case of six | 0 | 0 | 0 |
| Transitions in 32 cycles, 1 % beat | 10 | 10 | 10 |
