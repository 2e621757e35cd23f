# ILFD bench: fingers merged twice

## 1. Failure

The first clean-clone CI run with the project's merged extraction (commit aeb24bf) gave
ilfd.lr_side_min_pct = 0 at tt, ss and ff in signoff/ilfd.toml: no trim code locked at any
target, every lock trial saw no output, and the DCO run, which the ILFD loads, reached only
3.249 GHz at band 63 where 3.28 GHz is needed. Helper runs on the same file had shown the same
dead ILFD (design note "ILFD bench: results").

## 2. Cause

Bench ilfd merges the ILFD's parallel fingers itself before it simulates, and took each line's w
as one finger's width: a line of the already merged netlist, w = 35 nf = 7 for half the tail,
became w = 245. Every multi-finger device of the ILFD grew by its finger count, and the tank
stopped oscillating. A hand run of the merged netlist in its own deck (ILFD, coil and bias, a
kick) oscillated with the schematic's swing, which pointed at the bench's copy.

## 3. Fix

merge_fingers takes w as the device's whole width, as the schematic and the kit write it, and
groups fingers by w / nf: a merged netlist merges to itself (a unit test checks it, with a device
of three fingers and one more finger). The CI run was stopped and restarted on the fix.
