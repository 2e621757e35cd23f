# Loop control: band boost keeps ACQUIRE from ever passing its lock test

The logic bench (`tubil_model logic`, on the committed model tables of every corner) found that no
ACQUIRE locks once band boost has fired. Cold starts at 97.5, 100 and 102.5 MHz ran their three
tries to the 2048-cycle time-out and ended in FAIL, and the preset starts at ±5 ns with half a band
step of frequency error (R1) and the relocks after a quarter-cycle step (R2) did the same. Only
starts that never boost lock: a preset start at the exact codes with the reference placed at the
detector's offset locks and held TRACK for 100 000 cycles at every corner.

A trace of the first ACQUIRE at 100 MHz and tt shows the cause. Late runs of 11 or 12 decisions
alternate with early runs of 8 or 9, about every 20 cycles. Each run beyond RUN_LOCK (8) raises the
band by one code, which moves the phase by about 19.5 ps a cycle, and the boost stays on for the
two or three decisions that the half-cycle loop delay and the reversal take. The phase therefore
lands 20 to 30 ps past the detector's threshold. The acquisition gear's proportional step moves it
back by only 0.4 ps a decision (1 LSB of about 128 kHz), so the next run again exceeds RUN_LOCK and
boost fires the other way. A lock window needs 256 decisions with no run over 8, which this cycle
never gives. With the integrator held during every run past 8, the late and early decisions that
reach it are equal in number, and it stayed 7 to 11 fine codes (about 1 MHz) below the code that the
DCO needed.

Scratch copies of the logic, run only to locate the cause, gave the following. Without the
integrator hold (tt tables) no ACQUIRE locked. With Ki cut from 1/4 to 1/32 LSB none locked either,
on the tt tables and on tables moved so that band 36 sits at 3.2 GHz at mid fine, where band search
leaves no frequency error; on the moved tables the trace showed the same cycle, runs of 10 or 11
each way. With band boost turned off the first ACQUIRE at 100 MHz locked on the moved tables and
the centring cases passed, but a start at ±5 ns and half a band step then timed out, so removing
the boost is no fix (R1, R2 need it).

Not fixed yet. The fix belongs in the loop rules of tubil_loop_step: the boost's phase change
(one band code is about 50 fine codes) has to be undone within RUN_LOCK decisions, or boost must not
fire again on the run that its own overshoot causes. The bench's cases cold_start, acquire_entry,
relock, band_target, even_run, slip_enable, isolated_pass and monitor_mode stay FAIL until then.
