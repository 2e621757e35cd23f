# Slip checker: enable of slip_xor and slip_comp

## 1. Circuit

slip_xor and slip_comp take the logic's en_checker on a port en, placed after vdd and vss as in
slip_div2. In each block the enable enters through a two-inverter buffer of minimum kit devices,
which gives the block its own enable and enable_bar.

In slip_xor the enable switches the tail and the lower pair's bias. A 1 um pass device carries vbn
to the tail's gate and a second 1 um device pulls that gate to vss when disabled, with 100 fF on the
gate against the tail's kickback through the pass device, the form of slip_div2. A 1 um device at
the foot of the 1.25 V divider opens the divider when disabled, so its 10 uA stops as well. Enabled,
it drops 8 mV at tt (about 0.8 kOhm), which raises the bias by about 3 mV: 1.188 V before and 1.191
V after at ss, in the operating points of bench checker's runs of section 4.

In slip_comp the enable stops the clock and sets the rest state. The devices changed are listed
below.

| Stage | Before | With the enable | Disabled |
|---|---|---|---|
| Clock buffer, first stage | inverter of clk | NAND of clk and enable, stacked n devices at twice width | clock low, the core held in reset, no switching |
| Reset decision gate | inverter of latch_b | NAND of latch_b and enable, latch_b's devices unchanged | reset high, so held and out are low |
| Set decision gate | inverter of latch_a | NAND of latch_a and a tied-on input | unchanged, matches the reset gate's load |
| Steering drivers | inverters of held and held_bar | NANDs with the enable, stacked n devices at twice width | both steering nodes high |

The latch nodes keep the gate load they had, since each decision gate's input devices are the
inverter's, and the set side carries the same extra devices as the reset side. A load on those nodes
that depends on the held state added about 12 mV of hysteresis before (design note "slip_comp:
set-reset latch loading the decision nodes"); the second input here is constant while the core
decides.

With both steering nodes high and the idle XOR's outputs pulled to vdd by its loads, both ends of
each 778 kOhm feedback resistor sit at vdd, so the feedback draws no current either.

## 2. Rest level

Disabled, slip_comp's out rests low. The reset gate holds the set-reset latch in the state that it
keeps after a low decision, so when the enable returns, reset falls to its normal level in the
clock's reset phase and the latch holds that state: the wake itself makes no edge. Low is the
decision for a negative filtered level, the level of an ILFD locked near 180 degrees at the XOR, the
middle of its lock range that slip_div2's buffer sets.

The logic does not count the rest level as transitions. Its counter adds a transition only while
en_checker is high (tubil_ctrl's transition is en_checker and a change between the last two stages
of its synchroniser), and the edge into the rest level reaches those stages on the second and third
falling edges after en_checker falls, when it is already low. After a wake the synchroniser holds
the rest level, so a real decision that is high counts once, as it should. The logic changes
en_checker 0.3 ns after a rising reference edge, while the reference is high, so slip_comp makes one
early decision at the wake on a filter that has not settled. The bench wakes the checker at that
time with the ILFD locked at 180 degrees and counts the decisions of the next ten cycles (figure
wake_transitions). A stray early decision can add at most two transitions to one slip window,
against a threshold of 16 in 128 cycles.

## 3. Currents

The checker's supply current (slip_xor and slip_comp on their own supply, slip_filter being passive)
is listed below. Enabled, it is the mean over 32 reference cycles with the ILFD stand-in locked at
180 degrees. Disabled, it is the mean over four reference cycles with the reference, slip_div2 and
the ILFD stand-in running. The runs are `signoff sim` of bench checker on a scratch configuration
that adds benches/checker.sp to the sign-off configuration, one a corner, on the schematics.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| Supply current, en high (mA), checker.checker_on_ma | 0.595 | 0.597 | 0.585 |
| Supply current, en low (nA), checker.checker_off_ua | 7.6 | 49.8 | 4.8 |
| out while disabled, highest (mV), checker.rest_mv | 0.003 | 0.014 | 0.002 |
| Transitions in the ten cycles after a wake, checker.wake_transitions | 0 | 0 | 0 |

Disabled, the checker draws leakage only, highest at ss (125 C).

## 4. Behaviour with the enable high

The figures of bench checker with en high are listed below beside those of design note "Slip
checker: never-flag cases at the locking edges", section 3, and design note "Beat checker:
slip_div2, slip_xor, slip_filter and slip_comp", which the same bench gave before the enable.

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---:|---:|---:|---:|---:|---:|
| Hysteresis (mV) | 12.2 | 12.17 | 11.69 | 11.69 | 12.7 | 12.65 |
| Filter corner (MHz) | 56.2 | 56.27 | 41.64 | 41.66 | 76.7 | 76.76 |
| Level locked at 0 degrees (mV) | 269 | 270.4 | 261.1 | 261.5 | 243 | 244.6 |
| Level at 135 degrees (mV) | -179.2 | -180.2 | -186.4 | -186.7 | -153.2 | -154.5 |
| Level at 225 degrees (mV) | -176.2 | -176.8 | -173.5 | -173.7 | -158.1 | -159.1 |
| locked_margin_mv | 170.1 | 170.7 | 167.7 | 167.8 | 146.9 | 148.2 |
| Beat transitions in 32 cycles | 10 | 10 | 10 | 10 | 10 | 10 |
| Beat amplitude, filtered (mV) | 258 | 259.6 | 244.3 | 244.6 | 238 | 239.6 |
| Locked transitions in 32 cycles, worst case | 0 | 0 | 0 | 1 | 0 | 0 |

The ss column before is a run of the same bench on the commit before the enable, made for this
comparison; the tt and ff columns before are the design notes' figures. Every figure moved by less
than 2 mV or 0.1 MHz, except one case at ss. There the run locked at 90 degrees (quadrature, which
no locked case of the real ILFD came near in design note "Slip checker: never-flag cases at the
locking edges") made one transition in 32 cycles, against none before. A rerun of that case alone
with its waveform written (scratch copy of the bench, ss) shows why. The level less the comparator's
own feedback sits at -5.06 mV, 0.8 mV inside the trip point of -5.84 mV for a held high decision,
against -4.97 mV before the enable. At the decision of 158 ns the seeded noise source stood at -3.0
mV, three times its rms, and took the input past the trip once. The comparator then held low for the
rest of the window, as its hysteresis intends. The case sits within 1 mV of a trip point with or
without the enable, and the 0.1 mV shift decided whether that noise sample crossed it. The threshold
case, which places the level on the comparator's trip point, made no transition at any corner, and
the edge cases at 135 and 225 degrees keep their margin.

Bench slip (`signoff sim signoff/tubil.toml slip --corner tt -j 1`, extracted ILFD, every other
block's schematic, the checker's enable driven by the logic) flagged the forced code after 1.28 us,
as before, with 117 transitions in the window of 128 decisions. It took 477 CPU-seconds.

Bench loop (`signoff sim signoff/tubil.toml loop --corner tt -j 1`, schematics, the logic driving
en_checker in run B) gave the figures below beside those of the clean-clone CI run of commit b5c7796
at tt (TUBIL datasheet, section 2). The transistor run's figures moved by 0.01 cycle and 0.05 mW,
and the agreement row by 0.24 points with the model's fitted offset.

| Figure | Before | Now |
|---|---:|---:|
| Frequency error over the last 1 us, run A (ppm) | 0.49 | 0.49 |
| Return after the 20 ps step, transistors / model (cycles) | 8.21 / 8.14 | 8.20 / 8.16 |
| Model against transistors on the return (%) | 0.80 | 0.56 |
| Model's DCO offset fitted before the step (kHz) | +77.5 | +80 |
| Analog supply power, run B (mW) | 22.1 | 22.05 |
| CPU time of bench loop (s) | 721 | 768 |

## 5. Load on the ILFD

The XOR's b inputs load the ILFD tank, and the disabled lower pair loads it less. A small-signal
probe at 1.6 GHz (tt, operating point with the a inputs at static CML levels, not committed) gave
8.7 fF and 60 kOhm a side enabled, 7.1 fF and 54 kOhm disabled. Against the tank's 4.9 pF a side
(coil_ilfd's 2 nH a side at 1.6 GHz) the 1.6 fF step moves the ILFD's free-running frequency by
about 0.02 %, far inside its locking range of 1.5 % or more a side.

## 6. Failures met

No design failure was met. The bench's first two runs at tt failed on its own measures: ngspice's
linearize makes a new plot that holds only the vectors it is given, so a measure of the supply
current made after it found no such vector, and a measure made before it was lost with the plot it
lived in. The bench now measures the current before linearize and copies each result to the const
plot at once.
