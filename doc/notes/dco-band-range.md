# DCO: band range short of the planned 3.00 to 3.40 GHz

## 1. Failure

TUBIL architecture, section 2, asks for a band range from 3.00 GHz or lower to 3.40 GHz or
higher at every corner. At ff the MIM units are 19 % smaller and the fixed NMOS capacitance is
larger, so the band span shrinks from 364 MHz (tt) to 293 MHz, and the range is 3.04 to 3.34 GHz.
The range was centred for equal margin on the specification's 3.12 and 3.28 GHz at ff. The 4 %
margin of section 2 is not met, and no corner reaches 3.40 GHz.

The present DCO gives the figures below (bench dco, one run a corner, schematic, `--samples 0`).

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| f_low_ghz | 2.976 | 2.898 | 3.044 |
| f_high_ghz | 3.340 | 3.346 | 3.337 |
| Span, MHz | 364 | 448 | 293 |
| band_step_mhz_max | 6.60 | 8.62 | 5.04 |
| fine_range_steps | 2.71 | 2.04 | 3.36 |
| fine_lsb_khz_max | 160.5 | 136.1 | 180.0 |

## 2. Analysis

Three targets of the plan pull against each other across the corners: the span at ff, the fine
range of at least two band steps at ss, and the fine step of at most 190 kHz at ff. The largest
band step is 1.71 times larger at ss than at ff, because the MIM bank is larger there and the
fixed NMOS capacitance smaller, while the largest fine step is 1.32 times larger at ff than at ss,
because the varactors are steeper there. The span at ff must grow by 400 / 293 = 1.37 times,
which makes every band step at least 1.37 times larger (1.45 to 1.50 times in attempt 3). To keep two band steps of fine range at ss, the
fine span must grow by the same factor, and the fine step at ff becomes about 1.37 x 180 = 246
kHz. With a 7-bit fine code no sizing of bank and varactors meets all three; the ways out are an
8-bit fine DAC or a band step whose spread over the corners is smaller, both changes to the
architecture.

## 3. Attempts

The attempts are listed below. Attempts 1 and 2 are earlier designs described in other notes;
attempts 3 and 4 were run for this note with the bank's units or the varactors changed in
scratch copies of the cells (bench dco, one run a corner, schematic, `--samples 0`).

| Attempt | Change | Corner | Range, GHz | Span, MHz | Band step, MHz | Fine range, steps | Fine step, kHz |
|---|---|---|---|---:|---:|---:|---:|
| 1 | 8 % larger bank units and 7.2 um varactors, the design before note "DCO: fine step above 190 kHz at ff in the top band" | ff | about 25 MHz wider | about 320 | | | 200 at band 63 |
| 2 | fixed capacitance of one kind only, gate at vdd, before the two kinds now used (note "DCO: fixed capacitance made the frequency follow the amplitude") | ff | | 8 % less | | | |
| 3 | bank units 2.50 um instead of 2.11 um (40 % more area) | ff | 2.915 to 3.323 | 408 | 7.56 | 2.23 | 179.9 |
| 3 | the same | ss | 2.741 to 3.329 | 588 | 12.47 | 1.42 | 133.3 |
| 4 | bank units 2.50 um and varactors 9.4 um instead of 6.7 um | ff | 2.906 to 3.316 | 410 | 7.49 | 3.14 | 247.6 |

Attempt 3 reaches the span at ff, though the range would still need re-centring by the fixed
capacitance, but its fine range at ss falls to 1.42 band steps against 2. Attempt 4 widens the
fine range again and takes the fine step at ff to 248 kHz against 190. Attempts 3 and 4 are not
committed; the DCO stays as in section 1, and the rows dco_low and dco_high stay met with 76 and
57 MHz to spare, both at ff.
