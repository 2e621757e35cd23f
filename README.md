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

The figures below come from one `signoff run signoff/tubil.toml` on this machine (benches dco
and loop), on the schematic netlists of every block. The loop bench uses the specification's
two-run form, because the whole transistor deck runs at about 85 time steps per CPU-second and
would take about 90 CPU-minutes a corner. Run A settles the loop with the Verilated logic, the
transistor detector and DAC, and a behavioural DCO and divider fitted at that corner. Run B runs
every analog block as transistors, with the logic, for ten reference cycles started in lock.

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | dco_low, at most 3.12 | DCO_LOW |  schematic, bench dco |
| DCO highest frequency (GHz) | dco_high, at least 3.28 | DCO_HIGH | schematic, bench dco |
| Least band overlap (steps) | dco_overlap, at least 0.25 | DCO_OVERLAP | schematic, bench dco |
| Least band overlap, 5 mismatch samples (steps) | dco_overlap_mismatch, at least 0.25 | DCO_MISMATCH | | | schematic, bench dco |
| DCO swing (V, differential peak) | plan: at least 0.8 | DCO_SWING | schematic, bench dco |
| slip_div2 enable shift (MHz) | design review R7 | DCO_SHIFT | schematic, bench dco |
| Frequency error over the last 1 µs (ppm) | lock_typical and lock, at most 10 | LOOP_ERR | schematic, bench loop, run A |
| Initial phase error (ps) | at least 100 | LOOP_PHASE | schematic, bench loop, run A |
| Lock output rises (µs) | | LOOP_LOCK | schematic, bench loop, run A |
| DCO cycles per divided cycle | 32 | LOOP_COUNT | schematic, bench loop, run B |
| First correction's sign | +1 is right | LOOP_SIGN | schematic, bench loop, run B |
| Analog supply power (mW) | power row needs the logic too | LOOP_POWER | schematic, bench loop, run B |
| Preset band, fine and ILFD codes | | LOOP_PRESET | schematic, bench loop, preset search |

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
