# DCO: ILFD injection loaded one tank side

The ILFD's injection capacitor (0.23 pF MIM in series with the tail gate, 0.12 pF seen from the
tank) hung on tp alone, while slip_div2 and outbuf load both sides equally (design review R13).
With that load alone, at band 32, fine 64, tp swings 5.8 % less than tn at tt (6.5 % at ss), and
outbuf's differential output is high for 50.25 % of the period.

The ILFD cell now has a dummy on a new port, dummy, joined to tn at the top level: the same MIM
and bias resistor into 12 units of the tail's device, with drain and source at vss. At zero drain
voltage the dummy's whole channel loads its gate, while the saturated tail shows about two thirds
of its own, so 12 units match the tail's 14. Driven at the DCO's swing (0.595 V peak at 3.2 GHz,
ILFD locked, hand runs), the capacitance of each branch at the fundamental is:

| Corner | Injection on tp (pF) | Dummy on tn, 12 units (pF) | Dummy, 14 units (pF) |
|---|---:|---:|---:|
| tt | 0.1164 | 0.1169 | 0.1259 |
| ss | 0.1232 | 0.1234 | 0.1335 |
| ff | 0.1092 | 0.1099 | 0.1176 |

The dummy draws no current. Its 0.12 pF on tn lowered the DCO by about 48 MHz, so the fixed NMOS
capacitors in dco_core were cut by 2.7 % (109.2 to 106.3 um and 40 to 38.9 um a side, the same
ratio, so the mix of the two kinds is kept). The band range is again centred for equal margin
to dco_low and dco_high at ff (68 and 67 MHz).

The dco testbench now prints the balance figures at band 32, fine 64. The "without" figures come
from job 134 of the same run, with the dummy left open through a bench resistor; the rest of that
schematic is the final one. Runs: `signoff sim` on the schematic, bench dco, --samples 0, one
corner each.

| Figure | tt without | tt with | ss without | ss with | ff without | ff with |
|---|---:|---:|---:|---:|---:|---:|
| swing_ratio (tp over tn, peak-to-peak) | 0.942 | 1.001 | 0.935 | 1.000 | 0.954 | 1.000 |
| duty_cycle_pct (outbuf, 100 fF a side) | 50.25 | 49.99 | 50.16 | 49.99 | 50.27 | 49.99 |
| frequency at band 32, fine 64 (MHz) | 3202.5 | 3154.1 | 3160.0 | 3109.7 | 3238.1 | 3192.9 |

In the bench's window (periods 6 to 22) the ILFD is still pulling in: its period is 0.3 % off
twice the tank's. A hand run of the same jobs for 32 ns at tt, timed from period 80 with the ILFD
locked, gives a swing ratio of 1.0006 and a duty cycle of 49.997 % with the dummy, and 0.9430 and
50.27 % without, so the bench's window reads the locked balance within 0.001 and 0.03 points.

With device mismatch (5 samples at tt, `signoff sim`, same bench) the swing ratio spans 0.999 to
1.001 with the dummy and 0.939 to 0.944 without, and the duty cycle 49.62 to 50.25 % with and
49.85 to 50.50 % without: after the fix, mismatch sets the duty-cycle error, not the load.

The band figures moved as follows. The earlier schematic's tt column is a `signoff sim` run of
bench dco on this machine before the change; its ss and ff columns are from the release's
clean-clone run.

| Figure | tt earlier | tt now | ss earlier | ss now | ff earlier | ff now | Limit |
|---|---:|---:|---:|---:|---:|---:|---|
| f_low_ghz | 3.001 | 2.984 | 2.926 | 2.907 | 3.067 | 3.052 | at most 3.12 |
| f_high_ghz | 3.377 | 3.352 | 3.392 | 3.361 | 3.367 | 3.347 | at least 3.28 |
| overlap_steps | 1.74 | 1.75 | 1.05 | 1.06 | 2.41 | 2.41 | at least 0.25 |
| swing_v | 1.21 | 1.20 | 1.11 | 1.11 | 1.24 | 1.23 | at least 0.8 |

The planned 3.00 to 3.40 GHz is still missed: by 48, 39 and 53 MHz at the top (tt, ss, ff) and
by 52 MHz at the bottom at ff. The ff span (295 MHz) is short of the plan's 400 MHz, so no
centring meets both ends there.
