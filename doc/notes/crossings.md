# Loop and prescaler at the four crossings

## 1. Crossings

The specification's ranges allow four crossings of process, temperature, supply and passives that
none of the three sign-off corners reaches. They are defined once, in
benches/crossings/crossings.toml, which includes the sign-off configuration and adds the deck
benches prescaler (benches/prescaler.sp), div8 (benches/div8.sp) and checker (benches/checker.sp).
`make crossings` runs bench loop and the three deck benches at all four, outside CI. The crossings
are listed below.

| Crossing | Process | Temperature | Supply | Coil Q | Resistors, capacitors |
|---|---|---:|---:|---:|---|
| slow_cold | ss | -40 C | 1.71 V | 10 | high, high |
| fast_hot | ff | 125 C | 1.71 V | 12 | low, low |
| slow_passives_low | ss | 125 C | 1.71 V | 10 | low, low |
| fast_passives_high | ff | -40 C | 1.89 V | 12 | high, high |

The first two give the least and the most bias current (design review R16, design note "ILFD and
DCO swing at the bias crossings"). The last two put the resistors and capacitors at the far end
from the transistors.

## 2. Runs

Every run below used the tree of commit d3ac198, whose blocks, benches and model program are
those of 92fa3ba. Blocks are schematics and the ILFD is the drawn cell's extraction, fingers
merged. The hand runs E and H reproduce run C's slow_cold figures to every printed digit when the
cell is left as it is. The runs are listed below.

| Run | Command | Crossings |
|---|---|---|
| A | `signoff sim -j 2 benches/crossings/crossings.toml loop --corner slow_cold,fast_hot` | slow_cold, fast_hot |
| B | `signoff sim -j 1 benches/crossings/crossings.toml loop --corner slow_passives_low,fast_passives_high` | slow_passives_low, fast_passives_high |
| C | `make crossings CROSSINGS_BENCHES="prescaler div8"` | all four |
| D | `signoff sim -j 1 benches/crossings/crossings.toml dco --corner slow_passives_low,fast_passives_high --samples 0` | slow_passives_low, fast_passives_high |
| E | the prescaler deck with the cml2cmos change of section 5.1, by hand with signoff's model header, cell netlist and ngspice settings | all four, and tt, ss and ff |
| F | run A's command at slow_cold and tt on a copy of the tree with the cml2cmos change of section 5.1 | slow_cold, tt |
| G | run F's step run again at slow_cold from its tables and preset, lock point by hand (section 5.6) | slow_cold |
| H | the prescaler deck as in run E, its drive set to the DCO's own half swing | slow_cold (with the change), fast_passives_high (without) |
| I | `signoff sim -j 2 benches/crossings/crossings.toml prescaler` on run F's copy of the tree | all four |

Bench checker was not run at the crossings here. Its runs come with the checker's enable.

## 3. Loop

Bench loop's figures at each crossing (runs A and B) are listed below. freq_err_ppm comes from the
settling run (transistor detector and DAC, behavioural DCO and divider). The count, the
correction, the power and the return come from the step run, every analog block as transistors.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---:|---:|---:|---:|
| Bench status | failed in characterisation | 0 | 3 | failed in preset search |
| freq_err_ppm (row lock, at most 10) | | 0.402 | 0.215 | |
| lock_us, settling run | | 0.878 | 0.808 | |
| transistor_count, count error | | 32, 0 | 32, 0 | |
| transistor_correction | | +1 | +1 | |
| step_return, transistors / model (cycles) | | 14.32 / 13.60 | 15.71 / 15.10 | |
| step_model_offset_khz | | +97.5 | -82.5 | |
| step_err_pct (row model_agreement, at most 20) | | 5.00 | 3.88 | |
| analog_power_mw | | 28.45 | 28.40 | |
| preset band, fine, ILFD code | | 26, 64, 7 | 11, 68, 7 | |
| DCO swing at the preset (V, differential peak) | | 1.525 | 1.623 | 0.937 |
| cpu_s | | 683 | 755 | |

The model rows that the same runs print, on each crossing's characterised tables, are listed
below. They are the figures that bench model would give there.

| Figure | fast_hot | slow_passives_low | fast_passives_high |
|---|---:|---:|---:|
| cold_start_us (at most 100) | 81.6 | 205.1, a lower bound | 99.995 |
| relock_us (at most 3) | 41.0, a lower bound | 8.38 | 2.10 |
| bw_mhz (at most 10) | 1.79 | 4.21 | 7.17 |
| dj_pp_ps (at most 4) | 0.90 | 1.00 | 1.34 |
| rj_ps (at most 2.5) | 0.291 | 0.184 | 0.217 |
| monitor_err_pct (at most 0.05) | 0.0015 | 0.0014 | 0.0007 |
| detector latency (ns) | 3.58 | 2.52 | 0.65 |
| detector regeneration constant (ps) | 1336 | 800 | 138 |

Where the transistor runs were made, the loop locks, the divided period holds 32 DCO cycles, the
first correction has the right sign and the model agrees with the transistors within 5 %. The
analog supply takes 28.4 mW at both, against 22.1 mW at tt. The power row is held at tt only, but
these two crossings leave 1.6 mW of the 30 mW for the logic.

## 4. Prescaler and TSPC divider

Bench prescaler's figures at each crossing (run C) are listed below. Swings are given over the
three input frequencies of 3.12, 3.20 and 3.28 GHz, the duty error is the worst of the three, and
frequencies and currents are those at 3.20 GHz. The deck drives tp at 0.55 V peak at 1.71 V and
0.61 V at 1.89 V. The ILFD locked at every input frequency and every crossing.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---:|---:|---:|---:|
| ILFD codes at 3.12, 3.20, 3.28 GHz | 7, 10, 12 | 4, 7, 11 | 3, 7, 10 | 7, 10, 13 |
| all_locked | 1 | 1 | 1 | 1 |
| div2_cml output frequency (GHz) | 0.800 | 0.800 | 0.800 | 0.800 |
| div2_cml swing (V, differential peak) | 0.310 to 0.313 | 0.546 to 0.554 | 0.491 to 0.509 | 0.315 to 0.318 |
| cml2cmos output frequency (GHz) | none | 0.800 | 0.800 | 0.800 |
| cml2cmos swing (V) | 0.03, held high | 1.766 to 1.767 | 1.777 | 1.952 to 1.954 |
| duty_error_pct | void | 0.90 | 0.93 | 0.95 |
| ILFD current (mA) | 1.624 | 2.348 | 2.303 | 1.855 |
| div2_cml current (mA) | 0.700 | 1.638 | 1.471 | 0.709 |
| cml2cmos current (mA) | 0.040 | 0.137 | 0.110 | 0.136 |

Slow and cold, cml2cmos gives no clock, and signoff voids the run because the deck's clock
measures found nothing (section 5.1). The same fault stopped bench loop there in its
characterisation, whose prescaler run saw fewer than two output edges.

Bench div8's figures (run C) are listed below. The frequency searches end at 10 MHz and 8 GHz, and
a bound that passes is printed as the figure.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---:|---:|---:|---:|
| power at 800 MHz (mW) | 0.154 | 0.178 | 0.166 | 0.193 |
| highest input frequency (MHz) | 1830 | 3758 | 1830 | 4499 |
| lowest input frequency (MHz) | 10 | 29.9 | 10 | 10 |
| edge into the detector (ps) | 66.3 | 65.1 | 81.5 | 50.6 |
| skew of div and divb (ps) | 7.50 | 7.21 | 3.44 | 0.53 |

The TSPC divider works at every crossing with 2.3 times its 800 MHz input or more. Fast and hot
it stops below 29.9 MHz, where its dynamic nodes leak, but the loop never clocks it that slowly.

## 5. Findings

### 5.1 cml2cmos holds its output slow and cold

Slow and cold at 1.71 V, the standard devices' thresholds add up to nearly the supply. The
self-biased input inverters then run with little overdrive, and their gain at 800 MHz falls to
about 1.7. With div2_cml's 0.31 V swing, first_p swings only 0.53 to 1.03 V (hand run at 3.20 GHz,
ILFD code 10). The second stage's keepers, whose gates swing rail to rail, overpower the second
stage, whose gates do not, and the latch settles with second_n low and the output high.

The proposed mend makes the four input inverter devices low-threshold, sky130_fd_pr__nfet_01v8_lvt
at 0.7/0.15 um and sky130_fd_pr__pfet_01v8_lvt at 1.4/0.35 um (its least length). It is in the
committed cell since the change after commit 03fbbd9. The prescaler deck with the change
(run E) gave the figures below, with the other crossings and corners for comparison. Bench
prescaler on the changed copy of the tree (run I) gave the same figures at the four crossings.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high | tt | ss | ff |
|---|---:|---:|---:|---:|---:|---:|---:|
| all_locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cml2cmos swing at 3.20 GHz (V) | 1.834 | 1.763 | 1.778 | 1.966 | 1.884 | 1.777 | 1.975 |
| duty_error_pct | 3.58 | 0.28 | 0.06 | 1.42 | 0.43 | 0.05 | 0.81 |
| cml2cmos current at 3.20 GHz (mA) | 0.101 | 0.161 | 0.123 | 0.191 | 0.141 | 0.123 | 0.185 |

Bench loop with the change (run F) gave the figures of section 5.6.

### 5.2 DCO range slow with low passives

With ss devices at 125 C and the capacitors at their low extreme, the DCO runs high. Bench dco
(run D) gave 3.125 to 3.467 GHz, so row dco_low (at most 3.12 GHz) is missed by 4.9 MHz. The loop's
characterisation, with its own loads, gave 3.143 GHz at band 0, fine 0. The model's cold start at
97.5 MHz ended in FAIL at band 0, so row cold_start takes the run's limit, 205 us, as a lower
bound. Both relock cases that miss, 7.83 and 8.38 us, start at 97.5 MHz. The transistor runs at
3.20 GHz are unaffected. A mend moves the band plan (more fixed capacitance or a wider bank) and
with it every corner, so it is listed, beside the open band range of the DCO.

Fast with high passives, bench dco gave 2.895 to 3.317 GHz with a least band overlap of 1.13 steps,
and rows dco_low, dco_high and dco_overlap are met.

### 5.3 Preset search fast with high passives

Fast and cold with the passives high, the DCO's fine law flattens at the top of its range. At band
47 the probes read 3.18943, 3.19405, 3.19869, 3.20181 and 3.20321 GHz at fine codes 0, 32, 64, 96
and 127, so the last 31 codes move the frequency 1.4 MHz against 4.6 MHz for the first 32. The
preset search's cubic through these points falls slightly near code 127, and its check that the
law rises over its whole range stops the bench. The DCO itself is monotonic at every probe. A
monotonic fit, or a check over the probed codes alone, would let the bench run, but it changes
the preset search at every corner. It is listed, and the settling and step runs were not made at
this crossing.

### 5.4 Model rows fast and hot

Fast and hot, the detector characterisation gives a decision latency of 3.58 ns and a regeneration
constant of 1336 ps, against 0.65 ns and 138 ps for the same devices cold at 1.89 V (fast with
high passives, as at ff, since the detector has no kit resistor or capacitor). The model's
tracking bandwidth falls to 1.79 MHz, and one relock case (97.5 MHz, fine code 43, step of
-2564 ps) did not reach TRACK with lock before its step, so row relock takes a lower bound of
41.0 us. The bbpd bench gave 1.45 ns at this crossing (design note "Phase detector: slow decision
at slow and cold"), and the difference between the two measures is already open at tt and ss. It
is listed with it.

### 5.5 Thin margins

The margins below hold but are thin.

- Fast with high passives, the model's cold start at 100 MHz took 99.995 us against the row's
  100 us.
- The prescaler deck takes its drive from the supply alone, 0.55 V peak at 1.71 V. The DCO's own
  half swing is 0.42 V slow and cold (design note "ILFD and DCO swing at the bias crossings") and
  0.46 V fast with high passives (bench dco, run D, at 1.89 V, where the deck drives 0.61 V), so
  the deck overdrives the ILFD there by about 30 %. Fast and hot and slow with low passives the
  DCO's half swing is 0.76 and 0.81 V, and the deck underdrives it. Bench loop's step runs use the
  DCO itself. With the drive set to 0.43 V slow and cold (with the change) and 0.46 V fast with
  high passives (without it), run H still locked at all three inputs, with div2_cml swings of
  0.303 to 0.306 V and 0.307 to 0.310 V and duty errors of 3.70 % and 0.84 %.
- div2_cml's swing is 0.31 V slow and cold and fast with high passives, against 0.44 V at tt,
  since its tail follows the bias current, which is least when cold.

### 5.6 Loop with the cml2cmos change

Run F ran bench loop with the change at slow_cold and tt. Slow and cold, the characterisation,
model rows, preset search and settling run passed, but the step run stopped because its first
phase error fell within 2 ps of the detector threshold, where the bench cannot tell the
correction's sign. Run G repeated the step run alone from run F's tables and preset, with the lock
point set by hand to 42 ps in place of the settling run's 50.1 ps (`tubil_model loop --tables
--preset --skip-settle --lock-point 42`, under a scratch configuration that includes
crossings.toml). Its figures are listed below with run F's.

| Figure | slow_cold | tt |
|---|---:|---:|
| Bench status | 1 (run F), 0 (run G) | 0 |
| freq_err_ppm (row lock, at most 10) | 0.428 | 0.492 |
| lock_us, settling run | 0.908 | 1.038 |
| transistor_count, count error | 32, 0 (run G) | 32, 0 |
| transistor_correction | +1 (run G) | +1 |
| first phase error from the threshold (ps) | -8.1 (run G) | |
| step_return, transistors / model (cycles) | 10.05 / 9.85 (run G) | 8.21 / 8.20 |
| step_err_pct (row model_agreement, at most 20) | 1.96 (run G) | 0.08 |
| analog_power_mw | 13.58 (run G) | 22.09 |
| DCO swing at the preset (V, differential peak) | 0.888 | 1.231 |
| cold_start_us | 87.4 | 89.8 |
| relock_us | 1.95 | 1.70 |
| bw_mhz | 6.76 | 6.33 |
| divider delay, of it cml2cmos (ps) | 1891, 383 | 1472, 209 |

At tt the transistor figures match this release's clean-clone CI run (freq_err_ppm 0.49, returns
8.21 and 8.14 cycles, 22.1 mW). The change shortens the divider delay at tt from 1512 to 1472 ps.
The loop model on the committed tt tables gives bw_mhz 6.53, cold_start_us 88.2 and relock_us
1.75; with only their divider delay set to 1472 ps it gives 6.58, 89.4 and 1.70.

## 6. Status

The blocks' state at each crossing is listed below.

| Block | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| ILFD, div2_cml | works | works | works | works |
| cml2cmos | stops, works with the change (5.1) | works | works | works |
| div8_tspc | works | works | works | works |
| DCO | works | works | misses dco_low by 4.9 MHz (5.2) | works |
| Loop on transistors | not run (5.1), works with the change (5.6) | works | works | not run (5.3) |
| Loop model rows | met with the change (5.6) | relock missed (5.4) | cold_start and relock missed (5.2) | met, cold start by 5 ns (5.5) |

The checker's crossings come with its enable and are still to come.
