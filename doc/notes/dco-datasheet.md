# DCO datasheet

## 1. Design

The DCO is an NMOS-only LC oscillator. A cross-coupled nfet_01v8_lvt pair (70 um, l = 0.15 um a
side) is fed through the coil's centre tap by a pfet_01v8 tail of 40 bias units (4.0 mA), mirrored
from vbp through a switch that the enable opens. The tank is the coil_dco pi model (2.5 nH
differential, Q = coil_q at 3.2 GHz) with about 1.1 pF of differential capacitance, made of:

- fixed NMOS capacitors in inversion, two kinds: gate at vdd with the channel on the tank
  (106.3 um, l = 1 um, a side) and gate on the tank with the channel at vss (38.9 um). The first
  loses capacitance at the top of the swing and the second at the bottom, so the frequency
  follows the amplitude only weakly: a 10 % change of tail current moves it by 0.5 % or less
  (section 4).
- a 6-bit band bank of identical unit cells: a 2.11 um MIM square on each side of an NMOS switch,
  with 2.8 um of switch, 0.35 um of bias resistor and 2 fF of wire estimate a unit. Bit k is 2^k
  units, so every bit is an exact multiple of the unit at every corner and in mismatch.
- fine varactors: nfet_01v8 and nfet_01v8_lvt devices (6.7 um, l = 0.5 um a side each) with the
  gate on the tank and the channel on vtune, tuned by a 7-bit R-2R DAC scaled to 0 to 0.28 vdd.

A higher band or fine code raises the frequency. The band, fine and enable inputs each enter
through two kit inverters. The subcircuit dco_assembly joins core, bank, DAC and coil.

The ILFD's injection branch loads tp with about 0.12 pF; a matched dummy inside the ILFD cell
loads tn with the same, so the tank sides stay balanced (design note "DCO: ILFD injection loaded
one tank side").

## 2. Ports

The assembly's ports are listed below; the leaf blocks use the same names.

| Port | Block | Direction | Function |
|---|---|---|---|
| vdd, vss | all | supply | 1.8 V and ground |
| tp, tn | core, bank, coil | analog | tank nodes |
| ct | core, coil | analog | coil centre tap, tail current in (inside the assembly) |
| vbp | core | bias | PMOS unit gate voltage from the bias block |
| en | core | logic | 1 runs the tail, 0 turns it off |
| b5 to b0 | bank | logic | band code, MSB first |
| d6 to d0 | DAC | logic | fine code, MSB first |
| vtune | core, DAC | analog | DAC output, 0 to 0.28 vdd (inside the assembly) |

## 3. Sizes and budgets

The main device values and their budgets are listed below.

| Item | Value | Budget or reason |
|---|---|---|
| Tail current | 40 units, 4.0 mA (4.2 mA from the bias block) | 4.0 mA at tt |
| Pair gm at ss, band 0 | 18.0 mS a device | gm·Rp >= 2.5 at ss |
| Tank parallel resistance at ss, band 0 | 305 Ohm differential, every load in place | |
| gm·Rp at ss (Rp a side, half the differential) | 2.75 | >= 2.5 |
| Band unit | 10 fF MIM a side, about 3.5 fF differential a step | |
| DAC unit resistor | 6 kOhm, shunt 2.3 kOhm | settles to half an LSB in 2 ns |
| DAC settling, full-scale step | 1.35, 1.67, 1.11 ns (tt, ss, ff) | 2 ns |
| DAC DNL | 0.03 LSB or less at tt, ss and ff | |
| DAC current | up to 0.31, 0.25, 0.39 mA at code 127 (tt, ss, ff) | |

## 4. Results

The dco testbench gives these figures on the schematic, with the ILFD, slip_div2, outbuf and
bias netlists in place (`signoff sim`, bench dco, one corner a run). The mismatch column is 5
samples at tt. The balance figures are taken at band 32, fine 64; the "no dummy" rows leave the
ILFD's injection dummy open through a bench resistor, as in the cell before it had one.

| Figure | tt | ss | ff | tt, mismatch | Limit |
|---|---|---|---|---|---|
| f_low_ghz | 2.984 | 2.907 | 3.052 | 2.983 to 2.985 | at most 3.12 |
| f_high_ghz | 3.352 | 3.361 | 3.347 | 3.351 to 3.357 | at least 3.28 |
| overlap_steps | 1.75 | 1.06 | 2.41 | 1.65 to 1.74 | at least 0.25 |
| swing_v (differential peak, band 0 and 63) | 1.20 | 1.11 | 1.23 | 1.16 to 1.29 | at least 0.8 |
| band_step_mhz_max | 6.65 | 8.79 | 5.06 | 6.61 to 6.82 | |
| fine_lsb_khz_max (band 32, codes 62 to 64) | 135 | 124 | 140 | 131 to 151 | 190 |
| enable_shift_mhz (band 32, fine 64) | -1.70 | -1.81 | -1.60 | -1.75 to -1.67 | |
| swing_ratio (tp over tn, peak-to-peak) | 1.001 | 1.000 | 1.000 | 0.999 to 1.001 | |
| duty_cycle_pct (outbuf, 100 fF a side) | 49.99 | 49.99 | 49.99 | 49.62 to 50.25 | |
| swing_ratio_no_dummy | 0.942 | 0.935 | 0.954 | 0.939 to 0.944 | |
| duty_cycle_pct_no_dummy | 50.25 | 50.16 | 50.27 | 49.85 to 50.50 | |
| CPU time of the bench, s | 146 | 127 | 110 | 151 to 224 a sample | 180 |

The corner runs ran one at a time and the mismatch samples two at a time, on a machine loaded to
7 to 10 runnable processes on 8 cores; two samples took 220 and 224 s.

The bench now also prints the fine range and times the fine steps at both ends of the top band.
A band's fine range is its span from fine 0 to fine 127, counted in the larger of the band steps
next to it, which is the step that centring has to cross from that band. The least over the 64
bands is fine_range_steps. Counted instead in the largest step of the whole range,
fine_range_whole_steps is smaller, because the lowest bands have the narrowest fine spans and the
top band the largest step. The fine step is the largest of four sampled steps: band 32, codes 62
to 63 and 63 to 64, and band 63, codes 0 to 1 and 126 to 127. The figures below come from one
run of bench dco a corner on the schematic (`signoff sim`, `--samples 0`).

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| fine_range_steps (band steps) | 2.71 | 2.04 | 3.36 | at least 2 |
| band with the least fine range | 31 | 55 | 31 | |
| fine_range_whole_steps (band steps) | 2.06 | 1.47 | 2.73 | |
| fine_lsb_khz_max (kHz) | 160.5 | 136.1 | 180.0 | at most 190 |
| step at band 32, codes 62 to 63 and 63 to 64, kHz | 132.3, 131.6 | 123.0, 120.6 | 137.5, 136.8 | |
| step at band 63, codes 0 to 1 and 126 to 127, kHz | 160.5, 96.1 | 136.1, 118.0 | 180.0, 67.6 | |
| band_step_mhz_max | 6.60 | 8.62 | 5.04 | |
| CPU time of the bench, s | 84 | 81 | 101 | 180 |

Hand runs of the bench's jobs on the same schematic add the following. The top-band fine steps
were sampled at codes 0, 31, 63, 95 and 126, each timed over 16 periods after 6; the frequencies
read to 1 kHz.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| fine range at band 63, MHz | 18.8 | 18.1 | 18.5 | |
| fine range over the largest band step | 2.82 | 2.06 | 3.65 | at least 2 |
| largest sampled fine step at band 63, kHz | 169 | 148 | 185 | at most 190 |
| code nearest 3.200 GHz | band 40, fine 68 (3199.96 MHz) | | | |

The tail was changed from 40 to 36 and 44 units (-10 and +10 %) in further hand runs, each timed
over 16 periods after 6. The frequency changes by these amounts:

| Band, fine | tt | ss | ff |
|---|---|---|---|
| 0, 0 | -0.00 / +0.07 % | -0.18 / +0.23 % | +0.26 / -0.20 % |
| 32, 64 | -0.02 / +0.11 % | -0.25 / +0.32 % | +0.28 / -0.22 % |
| 63, 127 | -0.06 / +0.18 % | -0.39 / +0.49 % | +0.28 / -0.21 % |

## 5. Testbench

One ngspice process runs 139 transients a corner. Codes change with `alter` on 1 kOhm-driven
sources; a reset would re-expand the kit's models each time. Each run starts from the operating
point and a 0.8 pC differential kick. The 128 band-edge runs (every band at fine 0 and 127) time
3 periods; they read within 5 MHz of a settled run, mostly because the ILFD has not started.
Two runs settle the swing at band 0 and 63, three time the fine steps across the DAC's MSB in
band 32 over 16 periods, one repeats fine 64 with slip_div2 disabled and one with the ILFD's
injection dummy open. Four more time the fine steps at codes 0 to 1 and 126 to 127 of band 63 in
the same way. The fine range and the largest fine step are computed in benches/dco_fine.ctl,
whose known-answer cases are in tests/cases/dco-fine.sp. The last fine-step run (fine 64) and the dummy-open run also give the
ratio of the tp and tn peak-to-peak swings and the share of the period for which outbuf's
out_p - out_n is positive, over 12 output periods from the start of the timing window; the
measurement is in benches/dco_balance.ctl and its known-answer cases in
tests/cases/dco-balance.sp. The ILFD runs in its own coil at trim 8; outbuf drives 100 fF a
side. A failed measurement, a band or fine code that does not raise the frequency, or a missing
run makes the bench print an error and no figures.

## 6. Open items

- The band range misses the planned 3.00 to 3.40 GHz at the top at every corner (by 48, 39 and
  53 MHz at tt, ss and ff) and at the bottom at ff (by 52 MHz); the ff span of 295 MHz cannot
  cover 400 MHz at any centring.
- The fine step is sampled at four codes, not all 127. The largest, 180 kHz at band 63, codes 0
  to 1, ff, lies 5 % under the 190 kHz target; a hand run of the same band found 185 kHz.
- Against the largest band step of the whole range rather than its neighbours, the fine range at
  ss is 1.47 steps (band 0), under 2.
- The frequency follows the tail current by up to 0.49 % for 10 % at ss (section 4), more than
  the 0.08 % that the fixed-capacitor mix was first measured to give. Extrapolated, a bias
  current that moves by -38 to +50 % at the crossings would move the band by several band steps;
  no crossing run of the DCO exists yet.
- The bench's CPU time depends on the machine's load; two mismatch samples exceeded 180 s on a
  loaded machine.
- The DAC's ladder current (up to 0.39 mA) is outside the DCO's 7.2 mW line of the power table.
- All figures are schematic; no layout exists.
