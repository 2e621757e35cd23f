# Logic: delta-sigma dither in the tracking gear

## 1. Failure

With the undithered first-order delta-sigma, the model's bandwidth row (bw_mhz, at most 10 MHz)
read 20.3 MHz at tt, 19.2 MHz at ss and 13.5 MHz at ff. In the tracking gear the fine code's idle
pattern sets the detector's rms time error (0.12 to 0.18 ps against 20 fs of detector noise),
and where 32 x f_ref falls near a whole fine code the pattern holds the bang-bang gain near 1 up
to 16 MHz. The note "Loop model: tracking-gear bandwidth above 10 MHz" gives the probes and two
failed trials: a tracking Kp of 1/16 LSB (5.2 MHz, but no TRACK and lock in two of eight relock
starts) and an LFSR dither added to the code unshaped (8.1 MHz, the same two relock starts
missed).

## 2. Cause of the trials' misses

The unshaped dither passes to the code, so its phase error is the running sum of a white code
noise: a random walk that only the loop holds back, which lengthens the runs of equal decisions
past the lock rule's 8. The smaller gain lengthens them directly.

## 3. Fix

The quantiser takes the dither and the residue does not. In the tracking gear tubil_delta_sigma
adds a dither of 0 to 1 LSB to the value's fraction and the residue and quantises the sum; the
residue keeps the fraction plus the old residue less the carry. The code is then the value plus
the residue's first difference, so the dither moves neither the code's mean nor the integrator,
and the phase error it leaves is the residue times one code's 0.4 ps a cycle, bounded within
0.8 ps. The lock rule is unchanged: no run of more than 8 equal decisions in 256 cycles, 128
after a relock.

The registers and the delta-sigma's ranges are given below.

| Item | Choice |
|---|---|
| Dither source | 16-bit XNOR LFSR (taps 16, 14, 13, 11) in the loop state, reset to 0, stepped 10 times with every decision so that each decision's low 10 bits are new |
| Dither | the LFSR's low 10 bits (0 to 1023/1024 LSB) while the gear is tracking, else 0 |
| Residue | 11 bits, signed, -1 to +1 LSB; 0 to 1 LSB without dither, as before |
| Carry | -1 to +2; the four codes (whole - 1 to whole + 2, each clipped at 0 and 127) are formed beside the carry's add and the carry selects one |
| Residue without an add after the carry | the low bits of fraction plus old residue, with bit 10 flipped when the carry is odd |
| Rails | within 1 LSB of code 0 or 127 a clipped carry biases the dithered code's mean; the fine-rail hop keeps the acquisition gear away from the rails |

At a whole value from a zero residue the dithered code never leaves the whole code, because the
sum stays below the next code: there is no pattern there to break.

## 4. Unit tests

The unit bench adds the delta-sigma cases below; each runs 1024 steps with a seeded dither.

| Case | Expectation |
|---|---|
| 64.0, 64.5, 80.733, 64.0 + 3/1024, 1.2 and 125.9, dithered | mean within 2/1024 LSB of the value, running error under 2 LSB, codes from whole - 1 to whole + 2 |
| the dithered cases but 64.0 | a pattern that differs from the undithered one in at least 128 of the 1024 steps |
| 0.0 and 127.0, dithered | codes within whole - 1 to whole + 2 and inside 0 to 127 |
| the seven undithered cases of before | unchanged limits, and the pattern equal to a reference first-order modulator |

An unshaped dither would move the mean by 1/2 LSB and fail the first row; a dither that missed
the quantiser would fail the second. The tracking proportional gain is now read over 8192
cycles in place of 256, because the dither's shaped code error leaves about 0.04 LSB rms on the
256-cycle difference and 0.012 LSB on the longer one, against the check's 0.06 LSB tolerance;
over 256 cycles it read 0.141 LSB against 0.258, and over 8192 cycles 0.267.

## 5. Results

The runs below were made on this change (commit ca9565a's tree with this logic), with the model
program built in /tmp by `make -C model`.

| Run | Command | Result |
|---|---|---|
| Unit bench (Icarus) | `make -C rtl test` | 161 passed, 0 failed |
| Reset test (Icarus) | `make -C rtl reset` | unknown_outputs = 0 |
| Lint (Verilator -Wall) | `make -C rtl lint` | clean at both windows |
| Timing | `make -C rtl timing` | decision path slack +1.804 ns, +0.836 ns driven by a buf_8; worst setup slack -6.728 ns; 3536 cells |
| Model rows | `tubil_model run` on each committed table set, seed 1 | note "Loop model: tracking-gear bandwidth above 10 MHz", section 4 |
| Logic bench | `tubil_model logic` | failures = 0 (105 cases); relock back to lock in 297 to 340 cycles, acquire_entry 776 to 1111 cycles, false_switch 0 gear switches and 0 losses of lock in 100 000 cycles at each corner |
| Model tests | `make -C model test` | 160 passed, 0 failed |
| Loop bench, tt | `signoff sim` of bench loop in a scratch copy of signoff/tubil.toml with this model program, after `make -C rtl` | settling run freq_err_ppm 0.724, lock 1.05 us; transistor run count 32, count error 0, correction +1; step_err_pct 3.64; model rows on the run's characterised tables: cold_start_us 71.1, relock_us 1.75, bw_mhz 8.05, dj_pp_ps 1.29, monitor_err_pct 0.0000061; 1377 CPU-seconds; exit 1 only because no power_mw line is printed (the logic's power is not built) |

The decision path's slack driven by a buf_8 fell from +0.962 to +0.836 ns, because early now
selects 17 more loop register bits (the residue's sign bit and the LFSR), and its load rose from
0.30 to 0.37 pF. The worst full-cycle path
reads -6.728 ns against -6.405 ns before. ABC maps without a delay target, and forms of the
delta-sigma with the same function gave -10.312 ns (the code as a saturated add after the carry),
-9.115 ns (four codes selected, residue by a subtraction after the carry), -6.174 ns (both
fixes, residue plus dither added first) and -8.499 ns (the same with a shift by zero taken out),
so the full-cycle figure moves by about 2 ns with structure alone; the note "Logic: decision
path timing at the slow corner" keeps that path open.
