# Loop bench: model slewing before the step at the preset codes

In the loop bench at tt the model, started 6.2 ps early of its detector offset as the step run
was of its threshold, did not settle before the step: its time error rose by about 2.3 ps a
cycle through its threshold and stood 12 ps past it at the step, while the transistor run
dithered within 1 ps of its own. The tables measure the preset band 40 only at fine codes 0 and
127 (each between bands 36 and 42), and a straight line between them gives about 3.1990 GHz at
the preset fine code 74, about 1.1 MHz (330 ppm) below the 3.20003 GHz that the preset search
measured there; a DCO that slow would make such a ramp. The bench still compares the two returns
(step_err_pct 11.6 %), and prints both levels so that the difference shows. The fix lies in the
tables or the model's interpolation along the fine code. The model now takes the shape of the
fullest measured band's law (note "Loop model: a rails-only band cut the DCO's curved fine law to a chord"), and
the step comparison gives the model the preset band's own measured law (note "Loop bench: preset
fine code in the band-hop zone").

## Step comparison at tt with the tail filter and the extracted ILFD

What failed: bench loop at tt in this release's clean-clone CI run of tubil.toml gave
step_err_pct 24.3 (at most 20): the transistors returned in 8.2 cycles after the 20 ps step, the
model in 10.2.

Cause, read from that run's transistor.log, transistor_wave.txt and command.log (no new run):
before the step the model's time error rose about 0.25 ps a cycle faster than the transistors'
(7.1 ps against 4.9 ps over nine cycles), about 80 kHz of DCO frequency at fine codes 58 to 61,
where the model takes the preset search's fit points. At the tenth edge the model stood past its
threshold and decided late once, which restarted its run of decisions; the transistor run stayed
early through the step. Its run of early decisions then grew past the acquisition gear's boost
length, and the boost took the fine code from 56 to 48 for three cycles (about 1.2 MHz, 5 ps a
cycle), so the transistors returned two cycles sooner. The model, with its run restarted, had
no boost. 80 kHz lies within the preset search's own repeatability: its two probes at band 42,
fine 64 read 3.20038 and 3.20043 GHz.

Fix (model/source/bench/loop_command.cpp, print_comparison): the model's DCO takes a frequency
offset fitted to the transistor run's ten edges before the step, each edge's time error taken
from its own threshold, over 25 kHz steps to 400 kHz either side and then 2.5 kHz steps to
25 kHz either side of the best; the bench prints it as step_model_offset_khz. The edges after
the step are not fitted. `tubil_model loop --measure-transistor` on the CI run's waveforms,
tables and presets (no new transistor run) gave the figures below.

| Corner | Offset (kHz) | Misfit before the step (ps rms) | Transistors (cycles) | Model (cycles) | step_err_pct, before | after |
|---|---:|---:|---:|---:|---:|---:|
| tt | +77.5 | 0.038 | 8.21 | 8.14 | 24.3 | 0.8 |
| ss | −47.5 | 0.081 | 16.65 | 16.46 | 3.7 | 1.1 |

Bench loop at ff, run whole after the fix (`signoff sim` on a scratch copy of tubil.toml whose
loop command was the fixed program, schematic blocks and the extracted ILFD), gave an offset of
−22.5 kHz, 10.68 cycles for the transistors and 10.69 for the model: step_err_pct 0.08. The CI
run had not reached ff.

With the offset, at tt, the model's time error rises about 5 ps a cycle at the same two edges as the
transistors' (the boost), where it rose about 2 ps before.
