# Loop bench: the two-run form

## 1. Design

The whole transistor loop would take about 90 CPU-minutes a corner, so the loop bench uses the
specification's two-run form. One command (build/bin/loop_bench, bench `loop`) searches the
preset codes at the corner, runs the settling run and then ten reference cycles on transistors.
Each run is one ngspice process and each probe or run is bounded by a count of cycles.

The three steps are listed below.

| Step | Circuit | Figures |
|---|---|---|
| Preset search | DCO assembly with ILFD, slip divider and output buffer as loads; then the ILFD with its CML divider and XOR loads | preset_band, preset_fine, preset_ilfd, preset_freq_ghz |
| Settling run | Verilated logic, transistor bbpd and dco_dac, reference buffer; loop_settle (behavioural DCO and divide-by-32) | freq_err_ppm, initial_phase_error_ps, lock_us |
| Transistor run | tubil_top with every block as transistors, Verilated logic, slip watch on | transistor_count, transistor_count_error, transistor_correction, analog_power_mw |

## 2. Preset search

Each search is one transient. The codes change between probe windows by `alter`, and the run is
stopped and resumed around each window. The first window waits 30 ns for the DCO's start-up
drift; a code change then settles in 2.5 ns. The band is bracketed at fine code 64 by
interpolation, the fine codes 0, 127, 64, 32 and 96 are measured at the chosen band, and a cubic
through them predicts the code nearest 3.2 GHz, which is measured with its neighbour across the
target. The DAC output (vtune) is recorded with each frequency, and the settling run's law is the
least-squares cubic of frequency against vtune. The ILFD trim code is the one whose free-running
frequency lies nearest half the DCO's, then checked driven at the DCO's swing.

## 3. Start of both loop runs

The logic's own wrapper drives the preset codes and the enables from the operating point on. A
start train of four reference edges 1 ns apart takes the logic through its divider release. The
run stops at the divided clock's first rising edge, measures the DCO's frequency over the last
4 ns, and places the 100 MHz reference relative to the second divided edge, 32 DCO cycles later.

The offsets are given below; a positive phase error is a divided edge after the reference edge,
both at vdd/2 on the detector's inputs.

| Run | Phase error at the first decision | Length after the first decision | Time step |
|---|---|---|---|
| Settling | +150 ps (divided late) | 300 reference cycles | at most 100 ps |
| Transistor | -25 ps (divided early) | 10 reference cycles | at most 6.25 ps (50 a DCO cycle) |

In the transistor run both tanks start 20 mV off balance about the preset search's common modes.
The count is the number of DCO cycles between successive divided rising edges. The correction is
+1 when the fine code after the first decision has moved against the first phase error (down
while the divided clock is early), -1 for the other sign and 0 for no move. The bench exits with
status 3 when any count differs from 32 or the correction is not +1.

## 4. Results

The bench was run once at each corner with `signoff sim scratch/loop.toml loop`; every figure is
schematic. freq_err_ppm, initial_phase_error_ps and lock_us come from the settling run, the
transistor figures and the power from the transistor run.

| Corner | Band, fine, ILFD | freq_err_ppm | initial_phase_error_ps | lock_us | count, error | correction | analog_power_mw | CPU s (preset, settling, transistor, total) |
|---|---|---|---|---|---|---|---|---|
| tt | 39, 73, 8 | 0.56 | 146.8 | 0.72 | 32, 0 | +1 | 23.2 | 79, 136, 264, 479 |
| ss | 44, 50, 9 | 0.90 | 146.2 | 1.44 | 32, 0 | +1 | 21.6 | 90, 143, 245, 478 |
| ff | 33, 63, 8 | 0.40 | 150.9 | 0.79 | 32, 0 | +1 | 24.6 | 80, 154, 254, 488 |

The settling run locks with the divided edge about 46 ps after the reference (tt), which is the
detector's static offset. The analog power excludes the logic and the reference buffer.
