# DCO: tail filter against the bias's 1/f noise

## 1. Failure

Design note "DCO: bias flicker through the tail stops the tracking gear's lock": with the DCO's
phase noise from its impulse sensitivity in the tables, bench model at tt found no TRACK and lock
in the tracking gear at 97.5 and 100 MHz, cold start rose from 71 to 205 us, and seven of the
eight relock starts reached no lock. The bias generator's 1/f noise reached the DCO tail's gate
through the pass switches with only 0.9 pF there, and the 40:1 tail mirror put it into the tank's
common mode: flicker FM with a 1/f^3 corner near 23 MHz.

## 2. Fix

A low pass between the pass switches and the tail's gate (blocks/dco_core.spice): a kit
extra-high-resistance poly resistor of 0.5 Mohm (res_xhigh_po_0p35, l = 88 um; the gate draws no
DC current, so it drops nothing) into four 2 pF MIM capacitors to vdd, a 40 kHz corner and a 4 us
time constant. The off device still pulls the gate itself to vdd. The logic's BIAS count grows
from 200 to 1600 reference cycles (16 us, four time constants) so that the tail has settled before
band search counts; cold start grows by the same 14 us.

## 3. Result

The figures below come from `signoff sim signoff/tubil.toml dco --corner tt --samples 0` and
`signoff sim signoff/tubil.toml model --corner tt` in a clone of commit 3f79234 with the fix, at
04:51 to 04:59 UTC (extracted ILFD, every other block's schematic; jitter a model estimate).

| Figure | Before the fix | With the filter |
|---|---:|---:|
| DCO band range at tt (GHz) | 2.984 to 3.352 | 2.976 to 3.340 |
| Least band overlap (steps) | 1.75 | 1.75 |
| DCO phase noise at 1 MHz, estimate (dBc/Hz) | -105.1 | -115.5 |
| of it from the bias (dBc/Hz) | -105.2 | -117.5 |
| Cold start (us) | 205, a lower bound | 88.5 |
| Relock (us) | not reached | 1.73 |
| Tracking bandwidth (MHz) | not measured | 6.45 |
| Random jitter, 10 kHz to 50 MHz, estimate (ps rms) | not measured | 0.20 |

The bench's flicker estimate takes each source's 1/f density at 100 kHz and scales it as 1/f, so
it sees only the filter's 8.6 dB at 100 kHz and none of its 28 dB at 1 MHz: above 100 kHz the bias
term is overstated, below the 40 kHz corner understated, where the loop follows the DCO. The bias's
remaining share at 1 MHz is therefore an upper bound.
