# Loop model: a rails-only band cut the DCO's curved fine law to a chord

The model's DCO table drew every band measured only at its fine rails as a straight line between
them. The fine law is curved (varactors on an R-2R DAC), so at tt the characterised tables of the
loop bench (band 32 at nine codes, every sixth band at its rails, some at fine 64 too) put band 40
fine 74 about 330 ppm below the 3.20003 GHz that the preset search measured there, and the model
slewed before the loop bench's step instead of settling.

Each measured band with fewer codes than another now takes, between each pair of its own points,
the law's shape of the nearest band measured at more codes: frequency as a fraction of that
band's span between the same two codes, piecewise linear between its measured codes. Bands are
filled fullest first, so a rails-only band follows a three-code band that itself follows the
nine-code band. A band keeps plain interpolation at its own codes, and bands between measured
ones stay straight lines at each fine code.

The table below compares the model's table frequency with the preset search's measurements of
band 40 (preset.txt of the loop bench's tt run at 22:40, build/signoff/logic.sim.loop), before
and after the change.

| Fine code | Preset search (GHz) | Rails as a chord (ppm) | Shaped law (GHz) | Shaped law (ppm) |
|---:|---:|---:|---:|---:|
| 0 | 3.1893028 | | 3.1894203 | +37 |
| 32 | 3.1940744 | | 3.1940847 | +3 |
| 64 | 3.1986658 | | 3.1987110 | +14 |
| 74 | 3.2000315 | about -330 | 3.2000336 | +0.7 |
| 96 | 3.2027609 | | 3.2027789 | +6 |
| 127 | 3.2057864 | | 3.2058302 | +14 |

The remaining error at the rails (up to 37 ppm) is the straight line between bands 36 and 42 at
one fine code, which the change leaves as it was. Tests "plant: DCO band at its rails only follows
the fuller band's curved law" and "plant: DCO band at its own codes keeps plain interpolation"
hold the rule on a quadratic law.

With the shaped law, step_response on the same tables (band 40, fine 74, ILFD 8, started 6.2 ps
early of the detector offset, 10 cycles before a 5 ps step) moved the time error from 49.3 ps to
55.8 ps over the 10 cycles, ending 0.3 ps past the 55.5 ps offset, where the loop bench had seen
the chord's model stand 12 ps past it.
