# Slip bench: a locked ILFD holds lock past the edge that the search finds

At ss the forced run raised no slip flag in 3.5 µs (bench slip, Magic's extraction of the ILFD
finger by finger). The logic changed the ILFD code from 9 to 13 with the drive at 3.20766 GHz,
0.5 % below the lowest frequency at which code 13 had not locked in the edge search (3.22378 GHz).
The ILFD never slipped: its output stayed at half the drive to 2 ppm from 200 ns to 3.6 µs, the
filtered level moved from -270 mV to -122 mV, and slip_comp made no transition in 350 decisions.
The checker was right; the drive was not beyond the edge that matters.

The cause is the way the edge search reaches each trial. Every lock trial alters the drive's
frequency, and the sine source then jumps in phase, so the ILFD has to pull in again from any
phase: the search measures the range over which the ILFD acquires lock. The forced run instead
changes the trim code of a locked ILFD with the drive's phase continuous, and a locked ILFD holds
lock farther out than it acquires. At tt (code 11 to 6, upper edge) and ff (code 8 to 14, lower
edge) the drive 0.5 % beyond the acquisition edge was also beyond the hold edge, and both flagged
at the first window's end (1.28 µs).

Fix: the bench now searches the forced code's edge as the forced run reaches it. Each trial
locks the kept code at the trial's drive frequency (a jump there is harmless, deep inside the
kept code's range), switches the code to the forced one with the drive untouched, and judges lock
after the trim settles; the drive frequency is bisected on that outcome. A trial takes about
twice as long, and the edge search 17 trials instead of 9. On the project's merged extraction at
ss, code 13 after code 9 held lock down to 3.20863 GHz and lost it at 3.20763 GHz, against
3.21048 and 3.20904 GHz for the pull-in edge of the first version on the same netlist.
