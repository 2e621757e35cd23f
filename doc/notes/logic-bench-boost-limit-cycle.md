# Logic bench: no ACQUIRE locked once band boost had fired

The first full run of the logic bench (`tubil_model logic` on the committed tables of tt, ss and
ff, logic at commit 9961106) failed 78 of its 87 checks. Cold starts at 97.5, 100 and 102.5 MHz
ran three tries to the 2048-cycle time-out and ended in FAIL, the starts at ±5 ns with half a band
step of frequency error (R1) timed out into BAND, and every relock after a quarter-cycle step (R2)
lost lock and never regained it. Only the preset start at the exact codes, which never boosts,
locked; it held TRACK for 100 000 cycles at every corner.

A trace of the first ACQUIRE at 100 MHz and tt showed late runs of 11 or 12 decisions alternating
with early runs of 8 or 9. Each run beyond 8 raised the band by one code (about 19.5 ps a cycle)
for the two or three decisions that the loop delay and the reversal take, which left the phase 20
to 30 ps past the detector's threshold. The acquisition gear's 1 LSB step (0.4 ps a decision) could
not bring it back within 8 decisions, so boost fired again the other way, and no window of 256
decisions was free of a run over 8. In scratch copies of the logic, neither removing the
integrator hold nor cutting Ki to 1/32 LSB broke the cycle, and turning band boost off let the
first ACQUIRE lock from a small error but left the R1 starts timing out.

The logic now starts each boost beyond a run that its own overshoot cannot make (design note
"Logic: boosts that fed themselves kept ACQUIRE from locking"). With that logic the bench passes
every case at every corner (section 4 of the logic bench datasheet).
