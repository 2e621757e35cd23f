# Logic: a target beyond the band range read as lock

What failed: the logic bench on the tables that `make tables` wrote in this release (schematic
blocks, the ILFD extracted) failed case calibration_fail at every corner: with the DCO and ILFD
tables scaled by 0.9, the logic entered TRACK with lock at band 63 instead of FAIL, and at ss a
scale of 1.1 left band 0 within reach, so the case locked rightly there. The committed tables
of the previous release had passed by a small margin.

Cause: the lock test (no run of more than 8 equal decisions in 256 cycles) reads frequency only
through the runs. With every band 6.4 % slow the detector's beat lasts about 16 reference cycles,
its runs stay at 8 or below, and the test passes. A hand trace of the model at tt (band 63,
DCO 2.9963 GHz against 3.2 GHz) showed lock held over 20 000 cycles with the time error sweeping
the whole reference period.

Fix (rtl/tubil_ctrl.sv, design review R20): a band search whose chosen band still misses the
target count by more than 1/32 (3.1 %, PROBE_CYCLES / 4 counts of the 8 × PROBE_CYCLES target)
is a failed try, before ACQUIRE; the third is FAIL with the codes held. Below 3.1 % the beat's
runs last 16 cycles or more and the run test sees them. The band step is 0.2 % and the fine range
about two band steps, so a reachable target never meets the rule.

Tests: calibration_fail now takes its factors from each corner's table extremes (every band 5 %
and 8 % off, each way) and expects no ACQUIRE; the RTL unit bench searches for a target four
bands under band 0 (8 % in its table) and expects FAIL after three tries with the codes held;
tests/faults/logic-band-reach-target.patch disables the rule and the logic bench fails 12 cases,
the 8 % ones by locking in TRACK (note "Logic bench", section 5).

## The fault patch after a comment's rewording

What failed: the clean-clone CI run of e87297a ended in SIGNOFF FAIL on faults, since
tests/faults/logic-band-reach-target.patch no longer applied to rtl/tubil_ctrl.sv.

Cause: commit b994ea1 reworded the comment above chosen_far ("shorter than" to "no longer
than"), and that comment is part of the patch's context.

Fix: commit f96f2e1 carries the new wording into the patch's context; `git apply --check` passed
for every patch in tests/faults/, and the clean-clone CI runs of b5c7796 and later caught the
fault (logic bench, 12 failed cases).
