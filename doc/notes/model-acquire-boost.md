# Loop model: the acquisition gear never locks once band boost has fired

On the committed model tables (tt, ss and ff) every cold start of the loop model ended in FAIL
after three tries, and every relock case slewed its quarter-cycle step in about 1.1 µs and then
never held the time error within 10 ps. Band search picked the right band at each corner; the
failure is in ACQUIRE, where the time error circles the detector's threshold by about ±30 ps.

A run of 9 equal decisions fires band boost. One band step moves the divided edge by about 23 ps
a cycle, and the boost is dropped only once the first reversal has passed the half-cycle
decision delay and the DAC, so it acts for two cycles and throws the edge 25 to 45 ps past the
threshold. The proportional step of one fine LSB moves the edge by 0.4 ps a cycle, so the next
run also exceeds 8 decisions and the cycle repeats. The lock test (no run over 8 in 256
decisions) never passes, and ACQUIRE ends on its 2048-cycle limit. A preset start placed within
a few ps of the threshold does lock, in either gear, which is how the tracking-gear rows reach
TRACK.

The fix belongs to the logic and is not made yet, so cold_start and relock stay failing in the
model. Candidates, none of them run here: start the boost after a longer run (the fine path
removes about 13 ps in 32 decisions), boost by a fraction of a band step through the fine code,
or let the lock test ignore a run that a boost has ended. The model's cold_start and relock rows
show the effect of any of them without a transistor run.
