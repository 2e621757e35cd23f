# Loop model: tracking-gear bandwidth above 10 MHz

On the committed model tables the jitter transfer of the tracking gear stayed above -3 dB to
13.1 MHz at ff (102.5 MHz reference), against the specification's 10 MHz. Its roll-off is smooth
there, with 1 to 2 dB of peaking at 1 to 3 MHz, for a proportional step of 1/8 LSB (0.05 ps a
decision) against an rms time error of 0.12 ps.

At 100 MHz the tables put 3.200 GHz exactly on a fine code at tt and ss, so the delta-sigma has
no fraction to dither. At tt the noiseless loop then repeats an 8-cycle pattern with lines at
12.5 and 25 MHz (fine codes 82, 84, 83, 83), and a small reference tone near 12.5 MHz entrains it: the gain comes back to 1.0 to 1.2
at 13 and 16 MHz after falling to about 0.6 at 8 to 10 MHz, and the row's -3 dB point, taken at
the last fall, lands at 20.5 MHz (tt) and 19.0 MHz (ss).

The fix belongs to the logic and is not made yet. Candidates, none of them run here: the 1/16 LSB
proportional step that the architecture allows for the tracking gear, and a dither of the
delta-sigma's residue so that a whole code gives no fixed pattern.
