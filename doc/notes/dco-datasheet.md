# DCO datasheet

## 1. Design

The DCO is an NMOS-only LC oscillator. A cross-coupled nfet_01v8_lvt pair (70 um, l = 0.15 um a
side) is fed through the coil's centre tap by a pfet_01v8 tail of 40 bias units (4.0 mA), mirrored
from vbp through a switch that the enable opens. The tank is the coil_dco pi model (2.5 nH
differential, Q = coil_q at 3.2 GHz) with about 1.1 pF of differential capacitance, made of:

- fixed NMOS capacitors in inversion, two kinds: gate at vdd with the channel on the tank
  (109 um, l = 1 um, a side) and gate on the tank with the channel at vss (40 um). The first
  loses capacitance at the top of the swing and the second at the bottom, so the frequency
  barely follows the amplitude (0.08 % for a 10 % change of tail current).
- a 6-bit band bank of identical unit cells: a 2.11 um MIM square on each side of an NMOS switch,
  with 2.8 um of switch, 0.35 um of bias resistor and 2 fF of wire estimate a unit. Bit k is 2^k
  units, so every bit is an exact multiple of the unit at every corner and in mismatch.
- fine varactors: nfet_01v8 and nfet_01v8_lvt devices (6.7 um, l = 0.5 um a side each) with the
  gate on the tank and the channel on vtune, tuned by a 7-bit R-2R DAC scaled to 0 to 0.28 vdd.

A higher band or fine code raises the frequency. The band, fine and enable inputs each enter
through two kit inverters. The subcircuit dco_assembly joins core, bank, DAC and coil.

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
bias netlists in place. The mismatch column is 5 samples at tt.

| Figure | tt | ss | ff | tt, mismatch | Limit |
|---|---|---|---|---|---|
| f_low_ghz | 2.989 | 2.914 | 3.054 | 2.988 to 2.989 | at most 3.12 |
| f_high_ghz | 3.359 | 3.373 | 3.349 | 3.358 to 3.364 | at least 3.28 |
| overlap_steps | 1.74 | 1.06 | 2.42 | 1.63 to 1.73 | at least 0.25 |
| swing_v (differential peak, band 0 and 63) | 1.20 | 1.10 | 1.23 | 1.15 to 1.29 | at least 0.8 |
| band_step_mhz_max | 6.70 | 8.93 | 5.09 | 6.67 to 6.85 | |
| fine_lsb_khz_max (band 32, codes 62 to 64) | 135 | 126 | 140 | 132 to 152 | 190 |
| enable_shift_mhz (band 32, fine 64) | -1.72 | -1.82 | -1.61 | -1.77 to -1.68 | |
| CPU time of the bench, s | 130 | 123 | 162 | about 146 a sample | 180 |

Hand runs on the same schematic add the following. The top-band fine steps were sampled at
codes 0, 31, 63, 95 and 126, each timed over 16 periods after 6.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| fine range at band 63, MHz | 19.1 | 18.7 | 18.3 | |
| fine range over the largest band step | 2.84 | 2.09 | 3.59 | at least 2 |
| largest sampled fine step at band 63, kHz | 171 | 151 | 187 | at most 190 |
| code nearest 3.200 GHz | band 39, fine 69 (3200.04 MHz) | | | |

## 5. Testbench

One ngspice process runs 134 transients a corner. Codes change with `alter` on 1 kOhm-driven
sources; a reset would re-expand the kit's models each time. Each run starts from the operating
point and a 0.8 pC differential kick. The 128 band-edge runs (every band at fine 0 and 127) time
3 periods; they read within 5 MHz of a settled run, mostly because the ILFD has not started.
Two runs settle the swing at band 0 and 63, three time the fine steps across the DAC's MSB in
band 32 over 16 periods, and one repeats fine 64 with slip_div2 disabled. The ILFD runs in its
own coil at trim 8; outbuf drives 100 fF a side. A failed measurement, a band or fine code that
does not raise the frequency, or a missing run makes the bench print an error and no figures.

## 6. Open items

- The band range misses the planned 3.00 to 3.40 GHz at the top at every corner and at the
  bottom at ff.
- The bench measures the fine step in the mid band only. The top band at ff reaches 187 kHz in a
  hand run, 2 % under the 190 kHz target.
- The DAC's ladder current (up to 0.39 mA) is outside the DCO's 7.2 mW line of the power table.
- All figures are schematic; no layout exists.
