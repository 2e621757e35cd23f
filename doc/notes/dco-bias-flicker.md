# DCO: bias flicker through the tail stops the tracking gear's lock

## 1. Failure

With the DCO's phase noise from its impulse sensitivity in the tables (note "DCO phase noise
from impulse sensitivity"), the loop model's starts in the tracking gear no longer reach TRACK
and lock. The lines marked bench model are `signoff sim scratch/h14.toml model --corner C` (schematic,
extracted ILFD); the others are `tubil_model run` on that run's tables, seed 1, with the flicker
FM scaled or, in hand-built variants of the model, its generator's poles cut to one side of a
frequency. Lines without a corner are tt.

| Flicker FM in the model | Cold start (us) | Relock (us) | Bandwidth (MHz) | rj_ps |
|---|---:|---:|---:|---:|
| 2.08e7 Hz^2, as extracted (bench model) | 128.4 | 41.0, a lower bound | not measured | not measured |
| a tenth, 2.08e6 Hz^2 | 72.4 | 1.79 | 6.03 | 0.199 |
| as extracted, poles from 100 kHz up only | 94.5 | 41.0, a lower bound | not measured | not measured |
| as extracted, poles up to 31.6 kHz only | 71.5 | 1.73 | 7.24 | 0.195 |
| ss: 2.50e8 Hz^2, as extracted (bench model) | 205.1, not settled | 41.0, a lower bound | not measured | not measured |
| ss: as extracted, poles up to 31.6 kHz only | 92.9 | 1.77 | 4.67, no lock at 97.5 MHz | 0.225 |

As extracted, no jitter, bandwidth or monitor case held TRACK and lock in the tracking gear at
any of the three reference frequencies, and seven of the eight relock starts reached no lock. The
flicker above 100 kHz alone does the same; the wander below 31.6 kHz alone meets every row.

## 2. Cause

The bias generator's 1/f noise reaches the tail's gate unfiltered at 100 kHz (its only low pass
is the 0.9 pF at the tail gate behind the two 1 um pass switches), and the tail current moves the
DCO's frequency: 4.4 MHz/mA from the common-mode impulse sensitivity's mean (0.034 of the charge
swing at ct), and 7.1 MHz/mA from a hand run at tt that adds 200 uA into ct (3.1576 to 3.1590
GHz). At 100 kHz the bias devices put 4.6 nA/rt Hz into ct (xmn1 4.0, xmn2 1.9, xmp3 1.1, xmp4
0.7) against 0.06 nA/rt Hz from the tail device's own 1/f. The DCO's flicker FM is therefore
2.1e7 Hz^2, L = -107 dBc/Hz at 1 MHz, its 1/f^3 corner at 23 MHz; the white part alone is
-121 dBc/Hz at 1 MHz. The frequency wanders by about 20 kHz rms, and in the tracking gear the
bang-bang loop cannot follow its fast part, so runs of equal decisions pass the lock rule's 8.

## 3. Fix

Not made here; the bias, DCO and logic owners choose. Either the tail's gate gets a low pass with
its corner well under 100 kHz (a kit high-resistance poly resistor in series with the pass
switches into a larger MIM capacitor), or the bias generator's devices grow for less 1/f, or the
tracking gear's proportional step grows so that it follows a wander of tens of kHz. A tenth of
today's flicker, or the same flicker held under about 30 kHz, met every row in the table above.
