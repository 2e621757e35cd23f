# Loop model datasheet

## 1. Design

The loop model is an event-driven simulator written in C++17 around the Verilated loop logic. The
logic in rtl/ is compiled by Verilator into the model program, so the sequencer, the PI filter,
the delta-sigma, lock detection, the monitor and the register block are the same code that the
transistor loop runs through d_cosim. The analog blocks are modelled by equations whose
parameters come from one table set per corner, and time moves from event to event, with an
integration step of at most 0.25 ns between them. The program is `tubil_model run TABLES
[--seed N]`; it runs every model row on one table set in about 30 CPU-seconds, without ngspice.

All time is in seconds and all phases of the DCO are in DCO cycles. The time error of a cycle is
the nearest divided rising edge at the detector less the reference rising edge, so a positive
error means that the divided clock is late and the DCO slow.

## 2. Block equations

Each analog block is modelled as listed below; the names in the last column are table entries.

| Block | Model | Table entries |
|---|---|---|
| DCO | frequency F(band, fine) of the table, less slip_enable_shift while slip_div2 is off; phase is its integral | dco rows, slip_enable_shift |
| DCO noise | white FM: each step h adds a phase of variance W x h cycles^2, which gives L(f) = W / f^2; flicker FM: ten relaxation processes, two a decade from 1 kHz to 31.6 MHz, held 2.5 ns each, whose frequency offsets add to a density of 2 F / f, which gives L(f) = F / f^3; the DAC's W and F add to the DCO's own | dco_white_fm, dco_flicker_fm, dac_white_fm, dac_flicker_fm |
| DAC | a fine-code change reaches the DCO as a step after a fixed delay; band and trim codes switch at once, through inverters only | dac_delay |
| ILFD | Adler's equation in the injection's frame, dψ/dt = 2π (f_DCO - f_free - Δ_lock sin ψ), with Δ_lock the locking edge's distance from f_free on the side of the detuning | ilfd rows |
| Prescaler | the divider chain counts the ILFD's phase, f_DCO cycles less ψ / 2π | |
| TSPC divide-by-8 | Gray count 000, 001, 011, 010, 110, 111, 101, 100, one step per 4 cycles of the prescaler phase; div is state2; reset holds 111 | divider_delay |
| Detector | early is the divided clock's level at the reference edge plus the offset, less a Gaussian noise sample; within the window of a divided edge the decision is a seeded coin; the logic sees it after the latency | detector_offset, detector_noise, detector_window, detector_latency |
| XOR | level -V cos(ψ / 2) while slip_div2 runs, 0 otherwise, so mid-range lock sits at 180 degrees and a slip of one DCO cycle inverts it | checker_beat_swing |
| Filter | first order, dy/dt = 2π f_c (x - y) | checker_filter_corner |
| Comparator | clocked on the reference's rising edge; it switches high above +h/2 and low below -h/2, h the hysteresis; held while en_checker or en_slip_div2 is low | checker_hysteresis |

Outside its locking range the ILFD beats at sqrt(Δ^2 - Δ_lock^2) in DCO Hz, Δ the detuning from
the free-running frequency, and its mean frequency lies between its free-running frequency and
the DCO's, so band-search counts see a pulled ILFD. The XOR beats at half that frequency, and the
comparator makes one transition per beat period while the filtered swing exceeds the hysteresis.
A locked ILFD keeps |ψ / 2| under 45 degrees, so the filtered level stays above 0.7 of the beat
swing and the comparator never moves. The ILFD, the DCO and the dividers run while en_bias and
en_dco are high.

## 3. Events

The simulator handles the events below in time order. Logic inputs change only at events, and
every event re-evaluates the logic.

| Event | Time | Action |
|---|---|---|
| reference rise | k / f_ref, plus every step and the phase tone | ref_clk high, a pending register write applied, comparator clocked, decision scheduled, the cycle's record opened |
| detector decision | rise + detector_latency | early |
| comparator output | rise + detector_latency | slip |
| reference fall | rise + half a period | ref_clk low, the record closed with its time error |
| TSPC clock | prescaler phase at the next multiple of 4 | div_state and div_clk to the logic after divider_delay, div transitions kept for the detector |
| code change | logic output change, + dac_delay for the fine code | band and fine to the DCO, trim code to the ILFD |

## 4. Tables

A table set is a text file of `name = value` lines with `dco BAND FINE HZ` and `ilfd CODE FREE LOW
HIGH` rows (tables.hpp). Reading fails on a missing, repeated, garbled or unknown line. The DCO
is interpolated along the fine code within each listed band and between listed bands at the same
fine code; a listed band needs two fine codes, and every trim code from 0 to 15 needs its row. A
band listed at fewer fine codes than another takes, between each pair of its own points, the law's
shape of the nearest band listed at more codes (frequency as a fraction of that band's span
between the same codes), and bands are filled fullest first, so that a rails-only band follows the
curved law of the band measured at nine codes (note "Loop model: a rails-only band cut the DCO's
curved fine law to a chord").
The DCO rows hold the frequency with slip_div2 enabled.

The committed sets tests/cases/model-tables-tt.txt, -ss.txt and -ff.txt were written by hand
from the README's schematic results and the design notes, and each says so in its origin line;
`make tables` replaces them with the model bench's characterisation. Their sources are listed
below.

| Entry | Source in the hand-written sets |
|---|---|
| DCO rows | band 0 at fine 0 and band 63 at fine 127 from the README's band edges, the preset search's code for 3.200 GHz, and the fine range at band 63 of the DCO datasheet scaled with the cube of frequency |
| dco_swing, slip_enable_shift | README |
| dco_phase_noise_1mhz | -119 dBc/Hz, a planning figure; no impulse-sensitivity estimate exists yet |
| detector_latency, detector_offset | bench bbpd's decision time at 1 ps and static offset, the offset's sign turned to divided less reference |
| detector_window, detector_noise | 1 fs and 20 fs rms, assumed |
| ILFD rows | tt from the ilfd bench figures in the logic's sequencer note, ff from the ILFD trim note's range, ss from the preset search's code at 3.200 GHz and 0.90 % a code; half-width 3.48 % everywhere, measured at tt only |
| checker entries | bench checker's hysteresis, corner and locked level at 0 degrees |
| divider_delay | 0.3 ns, estimated |
| dac_delay | the DAC's full-scale settling time |

## 5. Interface

LoopModel (loop_model.hpp) is the interface that the logic bench builds on. Its calls are listed
below; every run is limited by a count of reference cycles.

| Call | Action |
|---|---|
| LoopModel(tables, seed) | builds the model with every random source seeded from seed |
| reset(cycles), release() | rst_n low over a count of cycles, then high |
| run(cycles, each), run_until(limit, done) | run a count of cycles, each cycle's CycleRecord passed to each or done |
| set_reference(f), step_reference(delay), set_reference_tone(amplitude, f) | reference frequency, a phase step (positive moves later), a sinusoidal phase tone |
| place_reference(phase_error) | holds the reference while pending codes apply and the ILFD settles (8 ns), then puts the next edge phase_error before the coming divided edge |
| write_register(address, value), read_register(address) | a write takes one cycle and lands on its rising edge; a read takes no time |
| force_ilfd(code, point), set_dco_offset(f), set_noise(sources) | replace one trim code's ILFD row, shift every DCO frequency, switch random sources |

A CycleRecord holds the edge time, the time error (NaN without a divided edge within half a
cycle), the DCO phase and frequency, the applied codes, the state, gear, lock and slip flag, the
sampled decision, the comparator output, the logic's en_slip_div2 and en_checker at the rising
edge, and whether the ILFD is locked. registers.hpp mirrors
rtl/tubil_registers.sv, the CENTRE register's fields included. step_response (rows.hpp) resets the model, writes the presets and a
preset start with the gear held in acquisition, places the reference at the given phase error,
runs cycles_before cycles, steps the reference and runs cycles_after cycles, all without noise,
and returns the time error of every cycle.

## 6. Rows

The model's figures are defined as follows. Each is the worst case over the reference
frequencies of RowOptions (97.5, 100 and 102.5 MHz), printed with its case's reference, and every
noisy case takes its own seed from the run's seed.

| Figure | Definition |
|---|---|
| cold_start_us | From release of reset with automatic gears, run until lock has held 2048 cycles, FAIL, or 20000 cycles. The end is the later of the last rise of lock and the end of the first 2 µs window of DCO cycles whose mean frequency error is under 10 ppm with every later window under it too, at least one window length before the run's end. A run without both prints its length as a lower bound. |
| relock_us | At 97.5 and 102.5 MHz, a preset start at the band nearest the target, with the kept fine code half a band step below and above mid and the DCO offset so that this code is exact, held in the tracking gear into TRACK and lock, then automatic gears. After 256 cycles, whose mean time error is the centre, the reference steps a quarter period later or earlier. The figure is the time from the step to the first edge that begins 1 µs of time error within ±10 ps of the centre, within 4000 cycles; without one, the 4000 cycles are printed as a lower bound. Eight cases. |
| bw_mhz | Preset start at the nearest codes with the gear held tracking, every noise source on, 2048 cycles of settling. The rms time error σ is taken over 16384 cycles, then a reference phase tone of σ / 4 is swept over 15 frequencies from 0.5 to 40 MHz, each on a whole number of cycles of a 32768-cycle record after 512 cycles of settling. The gain is the divided edges' tone phasor over the reference edges' phasor; the figure is the frequency above which the gain stays under 1/√2, interpolated on log scales. |
| dj_pp_ps | As bw_mhz without any random source (metastability coin included): the peak-to-peak time error over 4096 cycles. |
| monitor_err_pct | The worse of the two figures below, printed as monitor_continuous_err_pct and monitor_one_shot_err_pct; a figure that could not be measured leaves it unmeasured. |
| monitor_continuous_err_pct | Preset start at the nearest codes with the gear held tracking, into TRACK, then monitor mode 1 (continuous reading). For two monitor windows (4096 cycles, from the release of reset), the reading count x f_ref / 1024 against the mean of the table frequencies of the codes applied at the window's rising edges, in %, so a dithering fine code is compared at the mean of its codes' frequencies. The checker must stay off throughout. |
| monitor_one_shot_err_pct | Preset start at the nearest codes into TRACK, then with automatic gears a one-shot count in mode 2 at band 0, fine 0, and at band 63, fine 127, with TRACK and lock again after each. Each count against the DCO table frequency of its forced code, in %; a count that does not enter MEASURE, leaves its codes, or does not return to the second ACQUIRE and then lock is a miss. |
| rj_ps | At each reference frequency, a preset start at the nearest codes with the gear held tracking, every noise source on, 2048 cycles of settling, then 65536 cycles. The DCO's phase is read at each reference edge and half a period later, and its time error against the reference's grid, after its mean and slope are taken out (Hann window), gives the rms from 10 kHz to 50 MHz and the output's phase noise. The worst of the three is the figure, a model estimate; at that reference the same run with one source at a time (rj_dco_thermal_ps, rj_dco_flicker_ps, rj_dac_ps, rj_detector_ps, and rj_delta_sigma_ps with every random source off) gives the contributions, which do not add up, since the detector's gain depends on the whole jitter. |

The cases that need TRACK reach it by up to three preset starts, because lock detection in the
tracking gear can miss while decisions are mostly noise. A case that cannot be measured (no TRACK,
a gear change during a record, a sweep that never falls below -3 dB) is left out of the figures
and named on stderr, and the command then exits with status 2.

## 7. Results

The figures below come from `tubil_model run` with seed 1 on each committed table set, as
rewritten by `make tables` from bench model (schematic) at commit d66ea5f, with the logic's
dithered tracking gear (note "Logic: delta-sigma dither in the tracking gear"), in 35 to 40 CPU-seconds a
corner. They are model figures; the model bench in CI computes the same rows on its own
characterisation at each corner.

| Figure | tt | ss | ff | Limit |
|---|---:|---:|---:|---|
| cold_start_us (reference) | 71.15 (100 MHz) | 69.59 (100 MHz) | 72.20 (100 MHz) | at most 100 |
| relock_us (reference) | 1.754 (97.5 MHz) | 1.733 (97.5 MHz) | 1.938 (97.5 MHz) | at most 3 |
| bw_mhz (reference) | 7.09 (102.5 MHz) | 5.43 (102.5 MHz) | 7.26 (102.5 MHz) | at most 10 |
| dj_pp_ps (reference) | 1.293 (102.5 MHz) | 1.127 (97.5 MHz) | 1.120 (100 MHz) | at most 4 |
| monitor_err_pct | 0.0000061 | 0.0000093 | 0.0000039 | at most 0.05 |
| rj_first_estimate_ps (reference) | 0.204 (102.5 MHz) | 0.192 (100 MHz) | 0.163 (100 MHz) | first estimate only |

Every case was measured and each run exited with status 0. On the earlier hand-written tables
and the undithered logic the bandwidth read 13.5 to 20.3 MHz; the note "Loop model:
tracking-gear bandwidth above 10 MHz" gives that failure, its cause and the three attempts.

## 8. Assumptions and limits

- The DCO's noise is white FM only; flicker, supply and DAC noise are not modelled, and the phase
  noise figure is a planning value until the impulse-sensitivity estimate exists.
- Oscillator amplitudes and start-up are not modelled: an enabled DCO runs at once, and the ILFD
  follows Adler's equation from its current phase.
- The DAC is a pure delay; its settling shape and glitches are not modelled.
- The comparator of the checker is noiseless, and its latency is taken as the detector's.
- The divider delay is an estimate that moves only the lock phase.
- The monitor's count is compared with the codes sampled at rising edges, half a cycle from where
  they change, which errs by at most one code's share of a window.
