# TUBIL

TUBIL is 3.2 GHz clock-synthesis IP for SKY130 at 1.8 V. A bang-bang digital PLL locks an LC DCO
to 32 times a 97.5 to 102.5 MHz reference. The DCO drives a tail-injected LC injection-locked
divide-by-2 (ILFD) as the first prescaler, and a beat checker proves that the ILFD has not slipped.
Every analog block is hand-written SPICE on the kit's devices, and the loop's logic is
synthesisable SystemVerilog.

## 1. Block diagram

The loop and its checker are connected as follows.

```
 ref ──┬──────────────► bbpd (StrongARM + SR) ──early──┐
       │                      ▲ div/divb               ▼
       │  div8_tspc ◄ cml2cmos ◄ div2_cml ◄ ilfd ◄─inj── DCO ──► outbuf ──► clk_out±
       │     └─state[2:0]──► logic      │     trim▲  ▲ band[5:0], vtune ◄ dco_dac ◄ fine[6:0]
       │                 slip_xor ◄─────┘         │  │
       │                    ▲ slip_div2 ◄── DCO   │  │
       │        slip_filter ▼                     │  │
       └─► slip_comp (clocked by ref, hysteresis) ──slip──► logic: PI filter, ΔΣ, lock detection
 bias (constant gm) ──► vbn/vbp to every tail and mirror
```

## 2. Results

The figures below come from one `.ci/run` of this release in a clean clone on this machine
(`signoff run signoff/tubil.toml`, benches dco and loop), on the schematic netlists of every
block. In that run the DCO bench took 148 to 175 CPU-seconds a corner and the loop bench 442 to
467; on a busier machine earlier runs took up to 213 and 523.

The loop bench uses the specification's two-run form, because the whole transistor deck runs at
about 85 time steps per CPU-second and would take about 90 CPU-minutes a corner. Run A settles
the loop from preset codes and a phase error of about 150 ps, with the Verilated logic, the
transistor detector and DAC, and a behavioural DCO and divide-by-32 fitted to the DCO at that
corner. Run B runs every analog block as transistors, with the logic and slip watch, for ten
reference cycles started in lock.

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| DCO lowest frequency (GHz) | dco_low, at most 3.12 | 3.001 | 2.926 | 3.067 | schematic, bench dco |
| DCO highest frequency (GHz) | dco_high, at least 3.28 | 3.377 | 3.392 | 3.367 | schematic, bench dco |
| Least band overlap (steps) | dco_overlap, at least 0.25 | 1.74 | 1.05 | 2.41 | schematic, bench dco |
| Least band overlap, 5 mismatch samples (steps) | dco_overlap_mismatch, at least 0.25 | 1.63 (worst of 5) | | | schematic, bench dco |
| DCO swing (V, differential peak) | plan: at least 0.8 | 1.21 | 1.11 | 1.24 | schematic, bench dco |
| slip_div2 enable shift (MHz) | design review R7 | −1.74 | −1.85 | −1.61 | schematic, bench dco |
| Frequency error over the last 1 µs (ppm) | lock_typical and lock, at most 10 | 1.78 | 0.29 | 0.12 | schematic, bench loop, run A |
| Initial phase error (ps) | at least 100 | 147 | 147 | 149 | schematic, bench loop, run A |
| Lock output rises (µs) | | 0.77 | 0.64 | 0.86 | schematic, bench loop, run A |
| DCO cycles per divided cycle | 32 | 32 | 32 | 32 | schematic, bench loop, run B |
| First correction's sign | +1 is right | +1 | +1 | +1 | schematic, bench loop, run B |
| Analog supply power (mW) | power row needs the logic too | 22.1 | 21.0 | 23.4 | schematic, bench loop, run B |
| Preset band, fine and ILFD codes | | 36, 83, 8 | 41, 86, 9 | 29, 90, 8 | schematic, bench loop, preset search |

The block benches below were run once each during design with `signoff sim` on the schematic,
outside CI. They are not yet part of the sign-off configuration.

| Block | Figure | tt | ss | ff | Bench |
|---|---|---:|---:|---:|---|
| bias | unit current, NMOS / PMOS (µA) | 99.8 / 99.8 | 104.1 / 105.3 | 97.5 / 96.5 | bias |
| bias | start-up (µs) | 0.22 | 0.36 | 0.26 | bias |
| bbpd | decision at 1 ps (ns) | 0.83 | 1.30 | 0.53 | bbpd |
| bbpd | static offset (ps) | −54.5 | −93.4 | −34.1 | bbpd |
| div8_tspc | power at 800 MHz (mW) | 0.179 | 0.166 | 0.193 | div8 |
| div8_tspc | highest input frequency (MHz) | 3374 | 1830 | 4499 | div8 |
| outbuf | swing into 100 fF (V pp differential) | 0.90 | 1.03 | 0.76 | outbuf |
| slip_div2 | current (mA) | 1.34 | 1.29 | 1.32 | slip_div2 |
| slip_comp | hysteresis (mV) | 12.2 | 11.7 | 12.7 | checker |
| slip_filter | corner (MHz) | 56.2 | 41.6 | 76.7 | checker |
| checker | transitions in 32 cycles, locked at 0°, 90°, 180° (worst) | 0 | 0 | 0 | checker |
| checker | transitions in 32 cycles, 1 % beat | 10 | 10 | 10 | checker |

Every other row of the specification is open, with its reason, in signoff/pending. Random
jitter and phase noise are not estimated yet: the runs above are noiseless, and their jitter is
never random jitter.

## 3. Use

The project needs the machine's EDA tools: ngspice 45 with d_cosim, Verilator, g++ (C++17) and
`signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that every failure is on the pending list (signoff/pending).

| Command | What it does |
|---|---|
| `make loop` | builds everything from source and runs the whole transistor loop at the typical corner |
| `make test` | builds, runs the unit tests, then `signoff run` whole on each configuration in signoff/ |

`.ci/run` installs what is missing, runs `make test` and prints the pending list and the ngspice
time of each bench.

## 4. Files

| Folder | Contents |
|---|---|
| blocks/ | one leaf subcircuit a file; blocks/top/ holds the levels above, blocks/behavioural/ the stand-ins |
| rtl/ | the loop's logic and its d_cosim wrapper |
| benches/ | ngspice decks and the C++17 loop bench driver |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | test inputs (cases/), outside files (fixtures/) and planted faults (faults/) |
