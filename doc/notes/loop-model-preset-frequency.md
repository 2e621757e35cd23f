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
