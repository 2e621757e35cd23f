# DCO kicks: slow settling at ss and ff

## 1. Failure

The first kick schedule (33 kicks five cycles apart, two crossings left to settle, 24 tank
phases, the linearity kick after them) passed at tt with the double kick 3.4 % of Γ's peak from
the single, and failed at ss (`signoff sim scratch/h14.toml model --corner ss`) at 25.3 %, with a
tank sensitivity that zig-zagged from phase to phase (0.74, 0.48, 0.52 at 23, 39 and 54 degrees).

## 2. Cause

Two effects, read from the run's crossings and from a hand run of eight kicks at one phase
(12.5 to 100 fC and both signs) at ss:

- After a kick the period returns through the amplitude's settling, halving each cycle: 320.68,
  320.71, 320.72, 320.73 ps against 320.74 ps settled, so the crossings two after a kick still
  carried about a sixth of the shift.
- The shift is linear in the charge (0.0310 ps/fC from 12.5 to 100 fC, within 0.5 %), but the
  same 25 fC kick gave 3.7 % less 32 cycles later, since the oscillator's bias still settles
  after the 5 ns start; the linearity kick, 128 cycles after the first, read the drift.

## 3. Fix and a second failure

Kicks eight cycles apart with five crossings left to settle, 16 tank phases so that the run
keeps its length (25 kicks, 49 CPU-seconds at ss), and the linearity kick right after the first
at the same phase: bench model at ss then gave 2.4 %. At ff the same schedule failed at 8.5 %.
There the period returns from a kick the other way (313.66, 313.63, 313.61 ps against 313.59 ps
settled) and still drifts by 0.003 ps a cycle at 5 ns, so the first kick, whose crossings before
it belong to the start, read 0.0170 ps/fC against 0.0151 ps/fC for the same kick later in a hand
run; a hand run of single kicks from 6.25 to 50 fC side by side at ff read 0.0157 to 0.0148
ps/fC.

## 4. Second fix

The kicks start after 8 ns, and the linearity pair, the first phase again at 25 and 50 fC side
by side, follows the tank phases (26 kicks). A hand run of the kick and noise processes at ff
then gave 3.6 % (47.7 CPU-seconds for the kicks).
