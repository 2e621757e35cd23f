# Loop model: tracking-gear bandwidth above 10 MHz

## 1. Failure

On the committed model tables (seed 1, the logic of commit fa48543, unchanged since) the bw_mhz row reads 20.3 MHz
at tt and 19.2 MHz at ss (both at 100 MHz) and 13.5 MHz at ff (102.5 MHz), against 10 MHz. At
100 MHz and tt the tone sweep falls to 0.60 at 8 MHz, comes back to 1.11 at 13 MHz and 1.08 at
16 MHz, and falls for good only after 16 MHz; the row takes the last fall.

## 2. Cause

The resurgence belongs to the loop, not to the measurement. In the tracking gear the first-order
delta-sigma steps the fine code between two or three codes, and one code moves the divided edge
by 0.4 ps a cycle, so the rms time error at the detector (0.12 to 0.18 ps) is made by the loop's
own code pattern; the tables' detector noise (20 fs) and white FM add little to it. A bang-bang
detector's gain to a small tone is set by the time error's spread at its threshold, so the
small-signal bandwidth follows the pattern, and the pattern follows where 32 x f_ref falls
between two fine codes.

Each probe below reruns the row's tracking case at 100 MHz on the tt tables (band 36, fine 83,
ILFD 8) with one setting changed: the reference tone (as a share of the rms time error σ), the
record length, the seed, the DCO offset (in fine LSB, 127962 Hz, so that 32 x f_ref falls between
codes) and the detector noise. The probe is a scratch program outside the repository that calls
LoopModel, tone_phasor and corner_frequency as the row does, with the row's 15 tone frequencies.

| Offset (LSB) | Tone | Record (cycles) | Seed | Detector noise | σ (ps) | Gain at 8 / 13 / 16 / 20 MHz | −3 dB (MHz) |
|---:|---|---:|---:|---:|---:|---|---:|
| 0 | σ/4 | 32768 | 1 | 20 fs | 0.178 | 0.61 / 1.06 / 1.26 / 0.65 | 19.5 |
| 0 | σ/4 | 32768 | 2 | 20 fs | 0.177 | 0.62 / 0.97 / 1.11 / 0.69 | 19.8 |
| 0 | σ/4 | 32768 | 3 | 20 fs | 0.178 | 0.61 / 0.98 / 1.20 / 0.66 | 19.5 |
| 0 | σ/4 | 131072 | 1 | 20 fs | 0.178 | 0.66 / 1.11 / 1.16 / 0.70 | 19.9 |
| 0 | σ/16 | 32768 | 1 | 20 fs | 0.178 | 0.64 / 1.25 / 1.34 / 0.59 | 19.0 |
| 0 | σ | 32768 | 1 | 20 fs | 0.178 | 0.52 / 0.63 / 0.64 / 0.49 | 5.1 |
| 0 | σ/4 | 32768 | 1 | 68 fs | 0.173 | 0.64 / 1.07 / 0.94 / 0.54 | 17.9 |
| 0 | σ/4 | 32768 | 1 | 100 fs | 0.171 | 0.70 / 0.86 / 0.84 / 0.53 | 17.4 |
| 0.125 | σ/4 | 32768 | 1 | 20 fs | 0.130 | 0.90 / 0.70 / 0.60 / 0.43 | 12.7 |
| 0.25 | σ/4 | 32768 | 1 | 20 fs | 0.116 | 0.64 / 0.36 / 0.32 / 0.43 | 7.5 |
| 0.5 | σ/4 | 32768 | 1 | 20 fs | 0.117 | 0.97 / 0.88 / 0.93 / 0.92 | 31.7 |
| 0.5 | σ/4 | 131072 | 1 | 20 fs | 0.117 | 0.91 / 0.86 / 0.89 / 0.91 | 32.2 |
| 0.5 | σ/4 | 32768 | 2 | 20 fs | 0.118 | 0.87 / 0.84 / 0.87 / 0.85 | 31.7 |
| 0.5 | σ | 32768 | 1 | 20 fs | 0.117 | 0.81 / 0.62 / 0.55 / 0.52 | 10.4 |
| 0.5 | σ/4 | 32768 | 1 | 100 fs | 0.131 | 0.65 / 0.48 / 0.46 / 0.41 | 7.0 |
| 0.75 | σ/4 | 32768 | 1 | 20 fs | 0.116 | 0.67 / 0.37 / 0.31 / 0.39 | 7.6 |

The readings hold within 1 MHz over three seeds and a record four times longer, and within
0.5 MHz from σ/16 to σ/4, so neither the record, the window nor the tone level of the definition
makes them. Only a tone as large as σ, which the definition excludes, brings them down (5.1 and
10.4 MHz), because the tone then sets the detector's gain instead of the loop's pattern.

The earlier reading of this note, that a tone near 12.5 MHz entrains an 8-cycle pattern, does not
hold: in the noisy run the 12.5 MHz line of the time error is 0.0085 ps against σ = 0.178 ps, a
dense sweep keeps the gain at 1.04 to 1.20 from 12 to 16 MHz (1.04 at 12.0, 1.12 at 12.6, 1.02
at 14.0, 1.20 at 16.0 MHz) rather than in one narrow peak, and half an LSB of offset, whose code
alternates every cycle, keeps the gain near 0.9 up to 25 MHz.

## 3. Logic trial

A scratch copy of the logic with the tracking proportional gain at 1/16 LSB (KP_TRACK =
1 << (FRACTION_BITS - 4) in tubil_gains.sv, nothing else changed), built into its own model
program, gave the figures below on the tt tables with seed 1.

| Case | Result |
|---|---|
| probe, offset 0, σ/4, 20 fs | 15.6 MHz (gain 0.34 at 6 MHz, 1.08 at 13 MHz) |
| probe, offset 0.5 LSB, σ/4, 20 fs | 5.4 MHz |
| probe, offset 0, σ/4, 100 fs | 3.2 MHz |
| probe, offset 0.5 LSB, σ/4, 100 fs | no TRACK and lock in three preset starts |
| `tubil_model run`, bw_mhz | 5.2 MHz (102.5 MHz); the 100 MHz case was not measured (no TRACK and lock), so the row missed it and the command exited with status 2 |
| `tubil_model run`, relock_us | 41.0 µs, a lower bound: two of eight cases had no TRACK and lock before the step |

A smaller proportional step narrows the loop, but the whole-code resurgence stays (1.08 at
13 MHz), and lock detection in the tracking gear (no run of more than 8 equal decisions in 256
cycles) then misses, because the slower loop makes longer runs. The gain alone is therefore no
fix.

A second scratch copy kept KP_TRACK at 1/8 LSB and dithered the delta-sigma in the tracking gear
only: a 16-bit XNOR LFSR (taps 16, 14, 13, 11) in the loop state, stepped with every decision,
whose low 8 bits (0 to 1/4 LSB) are added to the sum of the value's fraction and the residue, with
a carry of up to 2 codes. The dither passes to the code unshaped, and its mean (1/8 LSB) is taken
up by the integrator. It gave the figures below on the tt tables with seed 1.

| Case | Result |
|---|---|
| probe, offsets 0 / 0.125 / 0.25 / 0.5 LSB, σ/4, 20 fs | 6.1 / 8.1 / 7.6 / 9.6 MHz, no gain above 0.71 beyond 8 MHz at offset 0 |
| `tubil_model run`, bw_mhz | 8.1 MHz (102.5 MHz); the 97.5 and 100 MHz sweeps stay below 0.71 from 8 and 6 MHz on |
| `tubil_model run`, dj_pp_ps | 0.87 ps (97.5 MHz), the LFSR's pattern included |
| `tubil_model run`, cold_start_us | 68.6 µs (97.5 MHz) |
| `tubil_model run`, relock_us | 41.0 µs, a lower bound: two of eight cases had no TRACK and lock before the step |
| `tubil_model run`, rj_first_estimate_ps | 0.193 ps (100 MHz) |

The dither takes the pattern's dependence on the fraction away and brings the row under 10 MHz
at every reference, but the tracking gear's lock test misses in two relock starts, as with the
smaller gain.

## 4. Third attempt: a shaped dither in the logic

The logic now dithers the delta-sigma's quantiser in the tracking gear and keeps the dither out
of the residue (tubil_delta_sigma, tubil_loop_step). The quantiser adds 0 to 1 LSB from a 16-bit
XNOR LFSR (taps 16, 14, 13, 11), stepped 10 times a decision so that each decision's dither is
new, to the value's fraction and the residue; the residue then takes the fraction plus the old
residue less the carry, so it runs from -1 to +1 LSB and the carry from -1 to +2. The code is
therefore the value plus the residue's first difference: its mean is the value's, with no 1/8 LSB
for the integrator to take up, and the phase error that the code leaves is the residue times one
code's 0.4 ps a cycle, bounded within 0.8 ps. The trial of section 3 put the dither into the code
unshaped, so its phase error was a random walk that only the loop held back. The lock rule is
unchanged (no run of more than 8 equal decisions in 256 cycles, 128 after a relock).

The logic of this change was built into a model program (`make -C model` in /tmp, on the tree
of commit ca9565a with this logic), and `tubil_model run` gave the figures below with seed 1 on
each committed table set, in 34 to 38 CPU-seconds a corner; every case was measured and each run
exited with status 0.

| Figure | tt | ss | ff | Limit |
|---|---:|---:|---:|---|
| cold_start_us (reference) | 68.40 (100 MHz) | 65.57 (97.5 MHz) | 68.63 (100 MHz) | at most 100 |
| relock_us (reference) | 1.785 (97.5 MHz) | 1.703 (97.5 MHz) | 1.928 (97.5 MHz) | at most 3 |
| bw_mhz (reference) | 7.80 (102.5 MHz) | 7.44 (102.5 MHz) | 7.06 (100 MHz) | at most 10 |
| dj_pp_ps (reference) | 1.094 (102.5 MHz) | 1.067 (102.5 MHz) | 0.967 (97.5 MHz) | at most 4 |
| monitor_err_pct | 0.0000100 | 0.0000092 | 0.0000101 | at most 0.05 |
| rj_first_estimate_ps (reference) | 0.186 (100 MHz) | 0.183 (100 MHz) | 0.168 (102.5 MHz) | first estimate only |

All eight relock cases at each corner reached TRACK and lock before the step and relocked in
1.49 to 1.93 us. At tt the 100 MHz sweep, the case of section 1, now falls to 0.54 at 8 MHz,
0.37 at 13 MHz and 0.34 at 16 MHz, with no resurgence. The deterministic jitter roughly doubles
(0.46 to 0.63 ps before), because the residue now spans 2 LSB in place of 1.

The runs below checked the margin, on a program built the same way from a copy of the tree
with a functionally equal form of the delta-sigma (the half-LSB row on a scratch change of it).

| Run | bw_mhz | Other rows |
|---|---:|---|
| tt, seed 2 | 7.02 | cold start 68.77 us, relock 1.826 us, dj 1.094 ps |
| tt, seed 3 | 7.36 | cold start 68.91 us, relock 1.805 us, dj 1.094 ps |
| ss, seed 2 | 7.61 | cold start 65.77 us, relock 1.703 us, dj 1.067 ps |
| tt, detector noise 68 fs (scratch copy of the tables) | 6.60 | cold start 68.57 us, relock 1.785 us, dj 1.094 ps |
| tt, dither of 0 to 1/2 LSB (scratch logic) | 9.61 | cold start 68.60 us, relock 1.774 us, dj 0.804 ps |

The half-LSB dither passes with 0.4 MHz to spare, so the logic keeps the full LSB.

## 5. Fix

Made in the logic as section 4 describes; the note "Logic: delta-sigma dither in the tracking
gear" gives its design, its unit tests and its timing.
