# Loop bench: preset fine code in the band-hop zone

In the first clean-clone run with the sequencer, bench loop failed at ss in its settling run
("no divided edge within half a cycle of the reference"). The preset search had put 3.2 GHz at
band 44, fine 116. The logic's preset start enters ACQUIRE, whose fine-rail rule hops the band as
soon as the integrator's code lies above 111 (or below 16), so the codes moved to band 45 and fine
64. The settling run's behavioural DCO is fitted to the preset band alone and follows vtune only,
so it saw the fine code fall and the loop hopped again and again without lock. The transistor
DCO at ss would have locked after one hop.

The preset search now takes the neighbouring band toward the rail when the predicted code lies in
a hop zone, measures its fine law afresh, and fails when that band's code lies in a zone too. At
ss it chose band 45, fine 55, and the settling run locked at 0.13 ppm (design run `signoff sim`,
bench loop, ss, schematic). The search costs about 55 CPU-seconds more when it moves.

The same run at ff failed in the model's step response: the model started 5 ps a cycle away from
its threshold, because the sparse table's law at the preset band sat about 500 ppm off the
preset search's measured frequency (the note "Loop bench: model slewing before the step at the
preset codes" gives the same effect at tt). The step comparison now gives the model the preset
band's measured fine law (seven points from the preset search at the same corner). Re-measured
on that run's saved waveform, the comparison reads 19.7 % at ff and 5.1 % at tt.
