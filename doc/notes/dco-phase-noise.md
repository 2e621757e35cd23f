# DCO phase noise from impulse sensitivity

## 1. Method

The jitter row (model.rj_ps, 10 kHz to 50 MHz, at most 2.5 ps rms) is a model estimate. Bench
model builds it in three steps at each corner, after the DCO's characterisation run, following
Hajimiri and Lee's impulse sensitivity; devices are silent in a transient, so the noise comes
from .noise and the transient gives only the sensitivity.

1. Charge kicks (model/source/bench/noise_dco.cpp, process "DCO kicks"). One transient of
   dco_assembly's four blocks, placed at the top level so that the coil's centre tap ct is a net,
   with slip_div2 and outbuf as loads and the ILFD's injection input and dummy as 116 fF a side
   (0.116 pF at the fundamental at tt, note "DCO: ILFD injection loaded one tank side"), at band
   32 and fine 64. After 8 ns of start, the period and phase come from the last crossings of
   tp − tn, and 26 kicks of 7 ps are placed eight cycles apart: 16 of 25 fC into tp at phases
   (k + 0.5) × 22.5 degrees, the first phase again at 25 and at 50 fC side by side for
   linearity, and 8 of 50 fC into ct at (k + 0.5) × 45 degrees. Phases lie half a step off the
   crossings, which a kick would straddle. Each kick's phase shift is the mean of two crossings
   before it less the mean of two crossings from the sixth after it, each against the local
   period's straight line, with the crossings within 12 ps of a kick left out; the note "DCO
   kicks: slow settling at ss and ff" gives the reasons for the spacing, the start and the
   linearity pair. The sensitivity is Γ(φ)/q_max = Δφ/Δq, and q_max is the tank's charge swing,
   the differential peak over ω²L with L from the coil's reactance. Γ at tn is Γ at tp half a
   cycle on. The run fails when the double kick's Γ differs from the single's by more than 5 %
   of Γ's peak. The run takes 100 steps a DCO cycle, not 200, since a shift is the difference of
   two fits on one time grid.
2. Noise at bias points (process "DCO noise points"). The same blocks without the coil, with tp,
   tn and ct held by sources at the voltages of 16 phases of the start's last cycle, and the coil
   alone with its three ends held at the supply. H sources weight each held current by that
   node's Γ(φ)/q_max and add them into one output, so that a device reaching several nodes adds
   coherently. At each phase one .noise point at the carrier gives each device's weighted white
   density, whose cycle mean S gives white FM W = S/(8π²) (L = Γ_rms² i²/(2 q_max² Δω²)). At
   each of the ten frequencies f_k of the loop model's relaxation processes (two a decade from
   1 kHz to 31.6 MHz), three .noise points, one held node at a time, give each MOS device's 1/f
   amplitude a(φ, f_k) into that node; the cycle mean m_k of Σ Γ(φ) a(φ, f_k)/q_max gives the
   flicker constant F(f_k) = m_k² f_k/(8π²) (Γ_dc upconversion), with each device's 1/f taken to
   keep its sign over the cycle. F(f_k) is the same at every f_k for a 1/f density, and falls as
   1/(1 + (f/f_c)²) behind a single pole such as the tail filter (note "DCO: tail filter against
   the bias's 1/f noise"). A .noise point of vtune at each f_k, times the tuning gain from vtune at
   fine 48 and 80 against the table's frequencies, adds each device's FM through the varactors:
   W += K² v²/2 for the white part (at 100 kHz, as before), F(f_k) += K² v² f_k/2 for the 1/f part. Each
   frequency is its own single-point .noise, since the device lines are read from a single
   point's summary; 16 phases take 496 of them and 10 for vtune. Devices are grouped by
   instance: tail (dco_core), bias, pair, varactors (with the fixed MOS capacitors), bank, coil,
   DAC, loads (slip_div2 and outbuf) and other.
3. Loop model. The tables carry dco_white_fm and the rows "dco_flicker HZ HZ2", F(f_k) of every
   group but the DAC, with dco_flicker_fm their value at 1 MHz (read by no model), and
   dac_white_fm and dac_flicker_fm, the DAC's flicker a 1/f constant at 1 MHz. The plant adds
   white FM as before and flicker FM as ten relaxation processes at the f_k, updated every
   2.5 ns, their variances fitted to the rows (section 8; before it, each process took the
   variance 2 F(f_k) ln 10 / 2 of the row at its own frequency); without rows the fit follows
   dco_flicker_fm as a 1/f spectrum. At each
   reference frequency a noisy run in the tracking gear records 65536 reference cycles after
   2048 of settling; the DCO's phase at each reference edge and half a period later gives the
   output time error at twice the reference rate, so 50 MHz lies below its Nyquist frequency
   even at 97.5 MHz, and the record holds 6.5 cycles of 10 kHz in 1.5 kHz bins. Its rms from
   10 kHz to 50 MHz (mean and slope removed, Hann window) is rj_ps, the worst of the three. At
   that reference five more runs keep one source each: rj_dco_thermal_ps, rj_dco_flicker_ps,
   rj_dac_ps, rj_detector_ps (with the metastability coin) and rj_delta_sigma_ps (every random
   source off: the dither and the bang-bang limit cycle). They do not add to the total, since
   the detector's gain depends on the whole jitter. $SIGNOFF_DIR/phase_noise.dat holds the
   output's phase noise, L = (2π f_out)² S_x / 2 in dBc/Hz averaged over a tenth of a decade,
   at 38 offsets from 10 kHz to 50 MHz, in the columns offset_hz, total, dco_thermal,
   dco_flicker, dac, detector and delta_sigma; a source whose run could not be measured is
   left out, and the file is not written without a total.

Leeson's first estimate and the copy of the tail device for its flicker corner are gone; the
tables' dco_phase_noise_1mhz and dco_flicker_corner became the four fields above, and the
committed table sets carry their earlier white FM as dco_white_fm with the rest 0, until make
tables runs again.

## 2. Impulse sensitivity

Bench model ran once a corner (`signoff sim scratch/h14.toml model --corner C`, schematic
netlists with the extracted ILFD, scratch configuration with 60 minutes for the bench). The runs
used three kick schedules in turn, as the note on the kicks' settling tells: tt the first (33
kicks five cycles apart, 24 tank phases), ss the second (25 kicks eight cycles apart), ff the
last. The sensitivities, normalised by the charge swing, are listed below.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| Γ at tp, rms | 0.372 | 0.399 | 0.402 |
| Γ at tp, mean (Γ_dc) | 0.052 | 0.143 | −0.085 |
| Γ at ct, rms | 0.082 | 0.151 | 0.157 |
| Γ at ct, mean | 0.034 | 0.140 | −0.125 |
| Double kick against single, in % of Γ's peak | 3.4 | 2.4 | 3.6 |
| Charge swing (pC) | 1.248 | 1.232 | 1.226 |
| Tuning gain at band 32, fine 64 (MHz/V) | 34.1 | 32.4 | 32.2 |

## 3. Sources

The groups' phase noise at 1 MHz offset from the same runs is listed below, in dBc/Hz, with the
constants that the tables took.

| Group | tt | ss | ff |
|---|---:|---:|---:|
| bias | −106.9 | −96.0 | −94.6 |
| pair | −120.6 | −119.9 | −121.2 |
| coil | −128.9 | −126.8 | −129.8 |
| tail | −136.0 | −128.5 | −128.9 |
| DAC, through vtune and the tank | −137.5 | −136.1 | −139.2 |
| bank | −138.0 | −134.8 | −138.9 |
| varactors | −139.3 | −137.4 | −140.3 |
| loads | −150.3 | −148.5 | −149.9 |
| total | −106.6 | −96.0 | −94.6 |
| 1/f³ corner (MHz) | 22.8 | 194 | 449 |
| dco_white_fm (Hz) | 0.895 | 1.261 | 0.764 |
| dco_flicker_fm (Hz²) | 2.08e7 | 2.50e8 | 3.48e8 |
| dac_white_fm (Hz), dac_flicker_fm (Hz²) | 0.0176, 0.0188 | 0.0247, 0.0176 | 0.0121, 0.0154 |

The white part alone at tt, −121 dBc/Hz at 1 MHz, lies near Leeson's earlier −122.4 dBc/Hz. The
bias generator's 1/f through the tail current sets the total at every corner; the note "DCO:
bias flicker through the tail stops the tracking gear's lock" gives its cause and its effect on
the loop.

## 4. Loop model results

The rows of the same runs are listed below. No random jitter run held TRACK and lock in the
tracking gear at any reference frequency or corner, so model.rj_ps is not measured and the bench
exits with its misses.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| rj_ps (worst of 97.5, 100, 102.5 MHz) | not measured | not measured | not measured |
| cold_start_us | 128.4 | 205.1, not settled: a lower bound | 205.1, not settled: a lower bound |
| relock_us | 41.0, a lower bound | 41.0, a lower bound | 41.0, a lower bound |
| bw_mhz, monitor_err_pct | not measured | not measured | not measured |
| dj_pp_ps | 1.21 | 1.16 | 1.34 |

Hand runs of `tubil_model run` on these tables with the flicker FM cut (note on the bias
flicker) gave rj_ps 0.199 ps at tt with a tenth of the flicker, 0.195 ps at tt and 0.225 ps at ss
with the flicker generator's poles kept under 31.6 kHz; at tt the sources alone read 0.192
(DCO white), 0.186 (DCO flicker), 0.186 (DAC), 0.187 (detector) and 0.188 ps (delta-sigma and
limit cycle, no random source), so the limit cycle sets most of the jitter once the loop holds.

## 5. CPU time

The two new processes and the model rows took the CPU-seconds below; the whole bench took 716
CPU-seconds at ss and 791 at ff, most of it in the DCO run with the extracted ILFD (384 and 459
CPU-seconds).

| Part | tt | ss | ff |
|---|---:|---:|---:|
| DCO kicks | 45.7 | 49.3 | 36.7 |
| DCO noise points | 5.9 | 6.1 | 14.3 |
| model rows, every row | not printed | 5.1 | 4.9 |

## 6. Tests

model/tests/bench/test_noise_isf.cpp: kick shifts on synthetic crossings with a delay and an
advance (sign and phase), a drifting period, a guarded crossing, and garbled, short or crowded
records that must fail; the cycle moments of 0.3 + cos φ in reverse order; the phase noise
constants at hand-worked values; dBc/Hz and the integrated jitter of white and flicker FM.
model/tests/bench/test_noise_dco.cpp: ngspice's device noise lines (totals, 1/f parts, a sum
that misses the spectrum, no spectrum, a garbled value), the groups, and phase_noise.dat.
model/tests/model/test_measures.cpp: the one-sided density of white samples (flat level, the
same power as band_rms, half the band). model/tests/model/test_plant.cpp: the plant's white
and flicker FM against their densities from the frequency record, the DAC's adding, and off; a
1/f spectrum and a 1/f behind a 40 kHz pole are followed by the fit (section 8); rows that end under 31.6 MHz or hold a negative value fail.
model/tests/model/test_tables.cpp: dco_flicker rows written and read back, values between rows
and outside them, and garbled, short, long, negative, zero-frequency, falling and repeated rows
that must fail.

## 7. Flicker spectrum at ss

Bench model ran once at ss with the spectrum (`signoff sim scratch/h16.toml model --corner ss`,
commit 6cb8b01, schematic netlists with the extracted ILFD and the tail filter of fbda332). The
DCO noise points took 508 .noise points and 35.1 CPU-seconds; the DCO run took 199.9 and the kicks
48.8. The run then failed on the kicks' linearity, 24.3 % of Γ's peak (note "DCO kicks:
linearity fails at ss with the tail filter"), so it wrote no tables and measured no row. The
flicker constants it printed before the failure are listed below, in Hz²; F is the same at every
offset for a 1/f density.

| Offset | bias | tail | pair | DCO total (no DAC) |
|---|---:|---:|---:|---:|
| 1 kHz | 1.23e8 | 8.96e4 | 2.03e5 | 1.23e8 |
| 3.16 kHz | 1.41e8 | 8.88e4 | 1.61e5 | 1.41e8 |
| 10 kHz | 1.36e8 | 8.23e4 | 1.28e5 | 1.36e8 |
| 31.6 kHz | 5.81e7 | 6.29e4 | 1.02e5 | 5.82e7 |
| 100 kHz | 9.29e6 | 5.34e4 | 8.06e4 | 9.43e6 |
| 316 kHz | 1.14e6 | 5.21e4 | 6.41e4 | 1.25e6 |
| 1 MHz | 1.32e5 | 5.20e4 | 5.09e4 | 2.35e5 |
| 3.16 MHz | 1.25e4 | 5.19e4 | 4.04e4 | 1.05e5 |
| 10 MHz | 562 | 5.19e4 | 3.21e4 | 8.46e4 |
| 31.6 MHz | 18.9 | 5.19e4 | 2.55e4 | 7.75e4 |

The bias's flicker at 1 MHz is −128.8 dBc/Hz measured at 1 MHz, against −110.3 dBc/Hz from the
100 kHz point scaled as 1/f and −96.0 dBc/Hz before the tail filter (section 3). Under 10 kHz the
bias still gives about 1.3e8 Hz², half of the 2.5e8 Hz² of section 3. The DAC's F stays near
0.019 Hz² at every offset.

With no tables from the bench, `tubil_model run` ran by hand (seed 1, 39 CPU-seconds) on the
committed ss set tests/cases/model-tables-ss.txt (DCO and ILFD tables from before the tail
filter) with section 3's white FM and DAC noise at ss and the dco_flicker rows above. Its rows
are listed below; no case missed TRACK and lock.

| Figure | Hand run, ss |
|---|---:|
| cold_start_us | 83.3 |
| relock_us | 1.73 |
| bw_mhz | 5.30 |
| rj_ps (worst of 97.5, 100, 102.5 MHz) | 0.211 |
| rj_dco_flicker_ps | 0.186 |
| dj_pp_ps | 1.13 |

## 8. Flicker generator fitted to the spectrum

What failed: bench model at ff in this release's clean-clone CI run (tubil.toml) found no TRACK
and lock at 102.5 MHz in the tracking gear (jitter transfer, random jitter, monitor) and in three
of the eight relock starts, so the bench exited with its misses and every model row at ff went
unmeasured. `tubil_model run` on that run's ff tables gave the same misses; with the DCO's
flicker rows set to zero it missed none. In the failing starts the time error stayed within
0.5 ps of its mean, but every lock window held a run longer than the lock test allows.

Cause: each relaxation process had the variance of the row at its own frequency, and a process's
density falls only as 1/f² above its frequency. Behind the tail filter's pole the spectrum falls
as 1/f³, so the low processes' tails set the density there: at ff, +7.7 dB at 316 kHz,
+11.7 dB at 1 MHz and +13.0 dB at 3.16 MHz over the measured rows. That fast wander is what the
tracking gear's small steps cannot follow, and it broke the runs of the lock test.

Fix (model/source/model/plant.cpp, fit_flicker): two banks of processes at the same ten
frequencies, the second through one pole, drawn as a first-order low-pass of its sum at the
generator's 2.5 ns grid. Their variances are non-negative and fitted to the density 2 F(f)/f at
the ten rows and their nine geometric midpoints (the geometric mean of the neighbouring rows),
minimising the sum of (fit/target − 1)² by 4000 sweeps of coordinate descent; the pole is
tried at four a decade from 3.16 kHz to 3.16 MHz and not at all, and the least residual wins.
On this release's CI tables the fit chose 31.6 kHz at tt and ff, with an rms misfit of 0.15 and
0.16 dB at the fit points.

`tubil_model run` (seed 1) on the ff tables of that CI run, after the fix, is listed below.

| Figure at ff | Before | After |
|---|---:|---:|
| relock_us | 41.0, a lower bound | 1.92 |
| bw_mhz | not measured | 6.59 |
| rj_ps | not measured | 0.189 |
| rj_dco_flicker_ps | 0.196 | 0.184 |
| cold_start_us | 87.4 | 87.3 |
| misses | 3 | 0 |

The plant's test now checks a 1/f spectrum within 1 dB of the fit at five offsets and a 1/f
behind a 40 kHz pole: the fit finds the pole between 20 and 80 kHz, and the generator's density
lies within 30 % of the filtered line (0.138 of 1/f) at 100 kHz and within 40 % (0.0016) at
1 MHz.

## 9. Open

- The ILFD in the kick run is its injection input's capacitance, not the ILFD.
- Flicker of a device that reaches two held nodes at low frequency is taken with one sign.
- The kick and noise runs are at band 32 and fine 64 only.
