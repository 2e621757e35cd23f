# DCO: fine step above 190 kHz at ff in the top band

With 7.2 um varactors the bench's mid-band fine step was 151 kHz at ff, but a hand run of band
63 at ff found steps of 200 kHz near the bottom of the fine range: the ff varactors are steeper
at low vtune, and the step grows with the cube of frequency. A narrower DAC span flattened ff but
cut the fine range at ss below twice the band step. The varactors are now 6.7 um and the bank
units 2.11 um, 8 % smaller, which brings the worst sampled step to 187 kHz at ff and keeps the
fine range at 2.1 band steps at ss. The price is band range, about 25 MHz at every corner.
