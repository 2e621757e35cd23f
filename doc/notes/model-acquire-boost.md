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
model. Two changes were tried on a scratch copy of the logic at commit 962f0ea (tt tables, seed
1), and neither is committed. Band boost only from a run of 32 decisions, with the fine boost and
integrator hold still from 9, relocked every one of the eight relock cases in 1.52 to 1.80 µs,
but cold start still ended in FAIL at 97.5 and 100 MHz (59.7 µs at 102.5 MHz). Moving the fine
boost and the integrator hold to a run of 32 as well gave cold starts of 69.3, 75.7 and 61.5 µs,
but left three relock cases outside the 10 ps band after 4000 cycles and two at 3.6 and 3.7 µs.
The model's run command shows such a trade in about 35 CPU-seconds a corner.

The logic's fix (fine boost beyond 16 decisions, band boost beyond 32, commit bd9f35e) ended
this failure in the model: on the committed tables every cold start locked (59.0 to 68.6 µs) and
every relock case held the band in 1.44 to 1.93 µs (model datasheet, section 7).
