# TUBIL plots

## 1. Plots

Each PNG below is drawn by the gnuplot script beside it from one named bench run at tt; the
script's banner names the run, and the plot's title says whether a curve comes from the model or
from the schematic.

| PNG | Script | Run | Shows |
|---|---|---|---|
| dco-tuning.png | dco-tuning.gp | bench dco at tt, schematic: dco_curves.dat of its run folder | frequency of every band at fine 0 and 127, straight lines between, and the operating range |
| lock-transient.png | lock-transient.gp | the model on tests/cases/model-tables-tt.txt (`tubil_model run ... --trace`), and bench loop at tt: step_response.dat of its run folder | cold start from release at 97.5, 100 and 102.5 MHz (2 µs window error); 20 ps reference step, transistor run B against the model on the same start |
| phase-noise.png | phase-noise.gp | bench model at tt: phase_noise.dat of its run folder | phase noise in total and by source, a model estimate |
| ilfd-layout.png | ilfd-layout.py | the drawn ILFD, build/gds/ilfd.gds of `make gds` | layout of the ILFD cell |

The DCO curves are straight between fine 0 and fine 127 because bench dco measures those two
codes only; the fine law between them bends (bench model's characterisation measures band 32 at
nine codes).

## 2. Targets

The top Makefile's targets below make the plots. A bench's run folder that is already there is
plotted as it is; remove it to rerun that bench.

| Target | Reads | Runs when the data is missing |
|---|---|---|
| plots | all of the below | |
| plot-dco | build/signoff/tubil.sim.dco/spec/dco/tt/dco_curves.dat | `signoff sim -j 2 signoff/tubil.toml dco --corner tt --samples 0`, about 3 minutes |
| plot-lock | build/plots/cold-start-tt.dat (always rewritten, about 35 s); build/signoff/tubil.sim.loop/spec/loop/tt/step_response.dat | `signoff sim -j 2 signoff/tubil.toml loop --corner tt`, about 21 minutes |
| plot-phase-noise | build/signoff/tubil.sim.model/spec/model/tt/phase_noise.dat | `signoff sim -j 2 signoff/tubil.toml model --corner tt`, about 9 minutes; fails if the bench writes no such file |
| plots-layout | build/gds/ilfd.gds | `make gds` |
| plots-test | tests/cases/plots-*.dat | the scripts on hand-written inputs: good ones must plot, garbled, short or missing ones must fail |

Each target installs gnuplot-nox from Debian's packages when gnuplot is missing, and each target
that reads a run builds `all` first, since the benches read the drawn ILFD's extraction.

## 3. Data files

The scripts read the files below; every one names its columns in a header line, and a script
refuses a file whose rows do not match it.

| File | Written by | Columns |
|---|---|---|
| dco_curves.dat | benches/dco.sp | band, fine, frequency_mhz; one block a band |
| cold-start-tt.dat | `tubil_model run TABLES --trace FILE` | reference_mhz, time_us, frequency_error_ppm (applied codes' table frequency), window_error_ppm (2 µs window, nan before the first), band, fine, ilfd, state, lock; one block a reference, two blank lines apart |
| step_response.dat | `tubil_model loop` (bench loop) | edge, cycles_from_step, transistor_ps, model_ps, transistor_from_level_ps, model_from_level_ps; the step's size and edge in a comment line |
| phase_noise.dat | bench model | offset_hz, then dBc/Hz in total and by source, named in the header |

## 4. Runs behind the committed PNGs

The PNGs were drawn from the run folders of the clean-clone CI run of commit 507eedc, in that
clone, by `make plot-dco plot-lock plot-phase-noise` with PLOT_DCO_RUN, PLOT_MODEL_RUN and
PLOT_LOOP_RUN set to build/signoff/tubil/spec/dco/tt, .../model/tt and .../loop/tt. plot-lock's
cold start ran the model on that commit's tests/cases/model-tables-tt.txt. dco-tuning.png came
out byte for byte as committed before, since the DCO did not change. The runs and their figures
are listed below.

| PNG | Run | Its figures |
|---|---|---|
| dco-tuning.png | bench dco at tt, schematic, CI run of 507eedc | dco_low 2.976 GHz, dco_high 3.340 GHz, least overlap 1.75 steps |
| lock-transient.png, cold start | the model on tests/cases/model-tables-tt.txt, seed 1 | cold start 88.3 µs at worst (97.5 MHz) |
| lock-transient.png, step | bench loop at tt, run B and the model, CI run of 507eedc | return 8.21 cycles (transistors) and 8.15 cycles (model), 0.71 % apart |
| phase-noise.png | bench model at tt, CI run of 507eedc | a model estimate, total and by source |

ilfd-layout.png comes from the layout's own script.
