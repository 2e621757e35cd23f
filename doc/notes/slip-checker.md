# Beat checker: slip_div2, slip_xor, slip_filter and slip_comp

## 1. Design

The checker compares a static CML divide-by-2 of the DCO with the ILFD's output. slip_div2 takes the
DCO tank through 50 fF MIM couplers onto clock gates biased at 1.25 V, divides with a master-slave
pair of CML latches (0.5 mA each) and drives the XOR through a CML buffer (0.4 mA) whose 70 fF loads
add 54 ps. That delay places the middle of the ILFD's lock range near 180 degrees at the XOR.
slip_xor is a Gilbert cell (0.6 mA, 700 Ohm loads) with the ILFD on its lower pair through 50 fF
couplers and slip_div2 on its upper quad. slip_filter is a 2 kOhm arm a side with 270 fF across the
outputs and 540 fF from each output to vss, which with the XOR's loads gives a corner near 56 MHz.
slip_comp is a StrongARM latch clocked by the buffered reference, buffered by two inverters into a
NOR set-reset latch that holds out between decisions.

A locked ILFD gives a steady filtered level whose sign and size follow the phase between the two
1.6 GHz signals. A slipped ILFD gives a beat at the frequency error, and the comparator's output
toggles with it. The hysteresis comes from the held decision: two inverters drive 778 kOhm
resistors back into the comparator's inputs, against the 2.7 kOhm of the same resistor type behind
each input (XOR load and filter arm). The trip point moves by +-vdd x 2.7k/778k from the last
decision, a resistor ratio that no device parameter changes.

## 2. Ports

The blocks have the following ports after vdd and vss.

| Block       | Port    | Direction | Level                                       |
|-------------|---------|-----------|---------------------------------------------|
| slip_div2   | en      | in        | CMOS, through a two-inverter buffer; low turns every tail off |
| slip_div2   | ip, in  | in        | DCO tank tp, tn; AC coupled                 |
| slip_div2   | op, on  | out       | CML, 0.4 V swing below vdd, 1.6 GHz         |
| slip_div2   | vbn     | in        | bias, fourteen units (1.4 mA) of tail       |
| slip_xor    | en      | in        | CMOS, through a two-inverter buffer; low turns the tail and the bias divider off |
| slip_xor    | ap, an  | in        | slip_div2 op, on                            |
| slip_xor    | bp, bn  | in        | ILFD tank op, on; AC coupled                |
| slip_xor    | op, on  | out       | CML product, 700 Ohm source a side          |
| slip_xor    | vbn     | in        | bias, six units (0.6 mA)                    |
| slip_filter | ip, in  | in        | slip_xor op, on                             |
| slip_filter | op, on  | out       | filtered product                            |
| slip_comp   | en      | in        | CMOS, through a two-inverter buffer; low stops the clock and holds out low |
| slip_comp   | clk     | in        | reference, CMOS, through a NAND with the enable and an inverter |
| slip_comp   | ip, in  | in        | slip_filter op, on                          |
| slip_comp   | out     | out       | CMOS, high when ip > in, held between decisions |

## 3. Results

The figures below are schematic simulations with the kit's bias block (bench slip_div2 and bench
checker). The tank drive is 0.4 V a side at 3.12, 3.20 and 3.28 GHz behind 250 Ohm, the ILFD
stand-in 0.3 V a side on vdd behind 200 Ohm.

| Figure                                        | ss      | tt      | ff      | Requirement       |
|-----------------------------------------------|---------|---------|---------|-------------------|
| slip_div2 output at 3.12 / 3.20 / 3.28 GHz     | 1.5599 / 1.5999 / 1.6399 GHz | 1.5599 / 1.5999 / 1.6399 GHz | 1.5600 / 1.6000 / 1.6400 GHz | half the input |
| slip_div2 supply current                      | 1.29 mA | 1.34 mA | 1.32 mA | 2.0 mA at tt      |
| slip_div2 supply current, disabled            | 8.2 uA  | 10.0 uA | 12.3 uA |                   |
| slip_div2 delay after its clocking crossing   | 113 ps  | 91 ps   | 73 ps   |                   |
| DCO tank load a side, enabled                 | 8.99 fF | 8.66 fF | 8.27 fF | small (R7)        |
| DCO tank load a side, disabled                | 6.53 fF | 6.18 fF | 6.04 fF |                   |
| DCO tank shunt resistance a side, enabled     | 55 kOhm | 52 kOhm | 49 kOhm |                   |
| Hysteresis                                    | 11.7 mV | 12.2 mV | 12.7 mV | 10 to 15 mV       |
| Filter corner                                 | 41.6 MHz| 56.2 MHz| 76.7 MHz| 40 to 80 MHz      |
| Locked transitions, worst of 0, 90, 180 degrees and threshold, in 32 cycles | 0 | 0 | 0 | 0 or near 0 |
| Beat transitions in 32 cycles (1 % offset)    | 10      | 10      | 10      | many              |
| Beat amplitude, filtered                      | 244 mV  | 258 mV  | 238 mV  |                   |
| Filtered level locked at 0 degrees            | 261 mV  | 269 mV  | 243 mV  |                   |

The enable moves the tank load by 2.5 fF a side, so slip_div2's enable shifts the DCO by far less
than the 12.6 fF that the design review assumed; the dco bench measures the shift itself. The
XOR's ILFD inputs load the ILFD tank with 10.6 fF and 58 kOhm a side at tt (11.1 fF at ss, 10.1 fF
at ff), from a probe of slip_xor driven at 0.3 V a side.

## 4. Lock phase

A probe of the real ILFD (tt, 0.4 V injection at 3.2 GHz) with slip_div2, slip_xor and slip_filter
locked over trim codes 4 to 12. The ILFD lagged slip_div2's output by 225 degrees at code 4,
183 degrees at code 8 and 143 degrees at code 12, with filtered levels of -174, -271 and -194 mV.
Quadrature (90 or 270 degrees) lies outside the lock range by about 45 degrees at both ends, so a
locked ILFD never puts the level near the threshold at that corner. The other corners and
frequencies are not probed yet, and the slip bench will cover them with the logic.

## 5. Testbenches

Bench checker feeds the chain from the sine pairs and adds a seeded 1 mV rms noise source, stepped
once a reference cycle, at the comparator's input, because devices are silent in transient. With
the hysteresis feedback removed, the chain locked at 90 degrees made 8 transitions in 32 cycles at
tt against 10 for a beat, which is the failure that the hysteresis prevents. The threshold case
sets the phase that puts the filtered level on the comparator's threshold, from the levels at 0,
90 and 180 degrees. The hysteresis is measured as the ramp level behind the XOR's loads that trips
the comparator, up then down. The corner comes from an ac run through the XOR's own output loads
into the comparator.

The benches take the following time a corner on this machine, one thread. The checker times are
wall clock, which matched CPU time within 3 % wherever both were taken.

| Bench     | ss    | tt    | ff    |
|-----------|-------|-------|-------|
| slip_div2 | 7 s   | 9 s   | 9 s   |
| checker   | 168 s | 182 s | 225 s |

## 6. Figure names

signoff names a figure after its bench, so bench checker prints hysteresis_mv and corner_mhz as
checker.hysteresis_mv and checker.corner_mhz (the hysteresis of slip_comp and the corner of
slip_filter), and bench slip_div2 prints fout_ghz three times, for 3.12, 3.20 and 3.28 GHz.
