# DCO kicks: linearity fails at ss with the tail filter

## 1. Failure

Bench model at ss (`signoff sim scratch/h16.toml model --corner ss`, schematic netlists with the
extracted ILFD, commit 6cb8b01 with the tail filter of fbda332) stopped after the DCO noise
points: "DCO kicks: double charge moves the sensitivity by 24.3 % of its peak", against the 5 %
limit and 2.4 % in the same schedule at ss before the filter (note "DCO kicks: slow settling at
ss and ff"). The bench wrote no tables, so no model row was measured.

The run's sensitivity at tp, normalised by the charge swing, is listed below with the phases in
degrees.

| Phase | 11 | 35 | 58 | 81 | 104 | 126 | 148 | 170 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| Γ | 0.798 | 0.761 | 0.472 | 0.203 | −0.005 | −0.221 | −0.353 | −0.311 |

| Phase | 192 | 214 | 236 | 258 | 281 | 303 | 326 | 349 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| Γ | −0.249 | −0.226 | −0.190 | −0.119 | 0.098 | 0.328 | 0.494 | 0.627 |

## 2. Cause

Not established; no hand run was made. The failure appeared when the tail's gate moved behind
0.5 Mohm and 8 pF (4 us), so the first thing to test is whether the oscillator's bias still
settles during the 8 ns start and the kicks, as it did at ss before the eight-cycle spacing.
A hand run of single kicks at one phase from 12.5 to 100 fC, as in that note, would separate a
drift from a nonlinearity.

## 3. Fix

Not made; it waits for the hand runs of section 2. Until then bench model fails at ss, and its
rows there are not measured.
