# Logic: boosts that fed themselves kept ACQUIRE from locking

The first sequencer started the band boost beyond a run of 8 (one band code, two beyond 16),
the same run that starts the 8 LSB proportional boost and breaks the lock test. The model's logic
bench (`tubil_model logic` on the committed corner tables, built with this logic) found the first
ACQUIRE still unlocked after 100 us in the cold starts and 87 of its 96 cases failing. A band code
slews the phase by about 20 ps a cycle, so the boost overshoots zero by up to 40 ps; the fine path
at 1 LSB (0.42 ps a cycle) and then 9 LSB takes more than 8 decisions to come back, which starts
the band boost again, and every window holds a run longer than 8. The fine boost alone does the
same on a smaller scale: one boosted step (3.8 ps) takes about 9 decisions at 1 LSB to undo.

Each boost now starts beyond a run that its own overshoot cannot produce: the fine boost (with
the integrator held) beyond 16 decisions, the band boost beyond 32 (two codes beyond 40), and in
TRACK beyond 32 decisions counted from the loss of lock. The integrator now also runs through
runs of 9 to 16, which lets it remove a frequency error between boosts. With the band boost
moved alone, 35 of 99 cases failed; with both moved, all 105 passed (the bench's case list grew
between the runs, because it was being written at the same time).
