# Slip checker at the crossings

## 1. Runs

Design review R16: the constant-gm bias sets gm, not current, so the checker's tail current and its
levels move with the bias at the crossings of process, temperature and passives. Bench checker
(benches/checker.sp) was run once at each of the four crossings below, outside CI, from a scratch
copy of the sign-off configuration with these corners and the bench added, with the enable of design
note "Slip checker: enable of slip_xor and slip_comp" in place.

| Crossing | Process | Temperature | Supply | Coil Q | Resistors, capacitors |
|---|---|---:|---:|---:|---|
| slow_cold | ss | -40 C | 1.71 V | 10 | high, high |
| fast_hot | ff | 125 C | 1.71 V | 12 | low, low |
| slow_passives_low | ss | 125 C | 1.71 V | 10 | low, low |
| fast_passives_high | ff | -40 C | 1.89 V | 12 | high, high |

The runs were one `signoff sim ... checker --samples 0 -j 1` over the four corners, on the
schematics of bias, slip_div2, slip_xor, slip_filter and slip_comp, 12.8 CPU-minutes for the four.
The bench drives the chain from sine stand-ins of fixed size at every corner: the DCO tank at 0.4 V
a side behind 250 Ohm, the least swing that the DCO guarantees, and the ILFD tank at 0.3 V a side
behind 200 Ohm. Section 4 repeats the slow and cold run with the ILFD stand-in halved.

## 2. Results

The figures of bench checker at the crossings are listed below. The locking edges are the nominal
edge phases of the bench, 135 and 225 degrees behind slip_div2 (design note "Slip checker:
never-flag cases at the locking edges", section 3). The margin is the smaller distance of the two
edge levels from the comparator's nearer trip point.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---:|---:|---:|---:|
| Level at the lower edge, 135 degrees (mV) | -122.2 | -180.9 | -133.6 | -123.6 |
| Level at the upper edge, 225 degrees (mV) | -121.8 | -179.5 | -129.6 | -125.7 |
| Comparator threshold, offset (mV) | 0.0002 | 0.0006 | 0.0009 | 0.0002 |
| Hysteresis (mV) | 12.18 | 11.16 | 12.18 | 12.66 |
| locked_margin_mv | 115.7 | 173.9 | 123.5 | 117.3 |
| Locked transitions in 32 cycles, worst of six phases | 0 | 0 | 0 | 0 |
| Level locked at 0 degrees (mV) | 180.6 | 259.1 | 186.6 | 185.2 |
| Beat transitions in 32 cycles, 1 % offset | 10 | 10 | 10 | 10 |
| Beat amplitude, filtered (mV) | 170.7 | 255.6 | 184.5 | 174.1 |
| Filter corner (MHz) | 44.7 | 71.6 | 71.0 | 44.8 |
| Supply current, en high (mA) | 0.378 | 0.845 | 0.776 | 0.379 |
| Supply current, en low (nA) | 4.7 | 1051 | 49.4 | 4.9 |
| out while disabled, highest (mV) | 0.002 | 0.235 | 0.015 | 0.002 |
| Transitions in the ten cycles after a wake | 0 | 0 | 0 | 0 |

## 3. Findings

The checker works at all four crossings. Every locked case made no transition, both edge levels lie
115 mV or more beyond the nearer trip point against a hysteresis of 11 to 13 mV, and the 1 % beat
made 10 transitions in 32 cycles, as at tt, ss and ff.

The current follows the bias as review R16 expects. Slow and cold, and fast with high passives, the
checker draws 0.38 mA against 0.595 mA at tt, and its levels fall to about two thirds of tt's (180
mV locked at 0 degrees against 270 mV). Fast and hot it draws 0.85 mA. With low passives at ss the
current is 0.78 mA, but the XOR's lower load resistance takes the level down to 187 mV. Disabled,
the checker leaks 1.05 uA fast and hot and under 50 nA elsewhere.

The filter corner follows the passives, 44.7 to 71.6 MHz, inside the plan's 40 to 80 MHz.

## 4. Slow and cold with a smaller ILFD swing

Slow and cold, the ILFD's free-running swing is 0.17 to 0.21 V against 0.34 to 0.39 V at tt (design
note "ILFD and DCO swing at the bias crossings"), about half, so the bench's ILFD stand-in
overstates the checker's drive there. The slow and cold run was repeated once with the stand-in
halved to 0.15 V a side, from a scratch copy of the bench with that one change. The figures of that
run are listed below beside the full stand-in's.

| Figure | ILFD 0.3 V a side | ILFD 0.15 V a side |
|---|---:|---:|
| Level at 135 / 225 degrees (mV) | -122.2 / -121.8 | -110.7 / -108.7 |
| locked_margin_mv | 115.7 | 102.6 |
| Locked transitions in 32 cycles, worst of six phases | 0 | 0 |
| Level locked at 0 degrees (mV) | 180.6 | 159.0 |
| Beat transitions in 32 cycles | 10 | 10 |
| Beat amplitude, filtered (mV) | 170.7 | 149.9 |
| Supply current, en high (mA) | 0.378 | 0.374 |

Halving the ILFD's drive takes 12 % off the levels, and the margin stays above 100 mV. The halving
scales the free-running swing; the ILFD's locked swing at the crossings has not been measured, and
the checker has not run there with the transistor ILFD (bench slip at the crossings).
