# TUBIL

TUBIL is 3.2 GHz clock-synthesis IP for SKY130 at 1.8 V. A bang-bang digital PLL locks an LC DCO
to 32 times a 97.5 to 102.5 MHz reference. The DCO drives a tail-injected LC injection-locked
divide-by-2 (ILFD) as the first prescaler, and a beat checker proves that the ILFD has not slipped.
Every analog block is hand-written SPICE on the kit's devices, and the loop's logic is
synthesisable SystemVerilog. From reset the logic biases the blocks, searches the band, acquires,
centres the ILFD with the loop closed, acquires again and tracks. A C++17 event-driven model
wraps the same logic, Verilated, and is fed at each corner by the blocks' own characterisation.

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
       └─► slip_comp (clocked by ref, hysteresis) ──slip──► logic: sequencer, PI filter, ΔΣ, lock, monitor
 bias (constant gm) ──► vbn/vbp to every tail and mirror
```

## 2. Results

The figures below come from one clean-clone `.ci/run` of commit b5c7796. That run signed off the
drawn ILFD's configuration (signoff/ilfd.toml: SIGNOFF PASS) and left the loop's configuration
(signoff/tubil.toml) at SIGNOFF OPEN, with every failure on the pending list (the power row and
the four rows of the logic's flow, not built yet). The TUBIL datasheet gives every corner with its
margin and its run (section 5, "Electrical characteristics"), the plots (section 6), the area
(section 7), the open items (section 8, "Known limits") and the planted faults (section 9,
"Sign-off").

The table below gives each binding row's worst figure over tt, ss and ff, and whether it comes
from the model, the schematic or the extracted ILFD. Every bench of tubil.toml simulates the
schematic blocks with the drawn ILFD's extraction.

| Row | Limit | Worst figure (corner) | Kind |
|---|---|---:|---|
| dco_low (GHz) | at most 3.12 | 3.044 (ff) | schematic |
| dco_high (GHz) | at least 3.28 | 3.337 (ff) | schematic |
| dco_overlap (steps) | at least 0.25 | 1.07 (ss) | schematic |
| dco_overlap_mismatch, 5 samples (steps) | at least 0.25 | 1.71 (tt) | schematic |
| ilfd_range (%) | at least 1.5 | 2.83 (ss) | extracted |
| ilfd_estimate, stretch (%) | at most 20 | 44.1 (ss), not met | model against extracted |
| cold_start (µs) | at most 100 | 88.2 (tt) | model |
| relock (µs) | at most 3 | 1.92 (ff) | model |
| bandwidth (MHz) | at most 10 | 6.90 (tt) | model |
| deterministic_jitter (ps pp) | at most 4 | 1.12 (tt, ff) | model |
| monitor (%) | at most 0.05 | 0.0019 (ff) | model |
| jitter (ps rms), stretch 2.0 | at most 2.5 | 0.198 (ss) | model estimate |
| lock_typical (ppm) | at most 10 | 0.49 (tt) | schematic |
| lock (ppm) | at most 10 | 1.35 (ff) | schematic |
| model_agreement (%) | at most 20 | 1.55 (ss) | schematic against model |
| power (mW) | at most 30 at tt | not measured (analog part 22.1) | schematic, pending |
| slip (µs) | at most 3 | 1.28 (every corner) | extracted ILFD, schematic checker |
| logic_bench (failed checks) | 0 | 0 | model |
| logic_reset (unknown outputs) | 0 | 0 | Icarus |
| flow_setup, flow_hold, flow_drc, flow_electrical | slack at least 0 ns, violations 0 | not measured | pending |

The drawn ILFD passed DRC and LVS (47 devices and 12 ports) and takes 7223.8 um². Every one of
the six planted faults was caught. The run took 31 minutes on 8 cores against the 30-minute aim.

The logic's routed layout from the OpenROAD flow of bench flow (design run E of this release on
one core, measured as the bench does) holds 4 703 logic cells with 41 889 um2 of cell area in a
die of 85 650 um2. Its slack, DRC and electrical figures are in the design note "Logic: OpenROAD flow
at the slow and fast corners".

Every other row of the specification is open, with its reason, in signoff/pending.

## 3. Use

The project needs the machine's EDA tools: ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Yosys and OpenSTA (for the timing check), KLayout's Python module ($PYTHON_EXE, for the layout),
Magic and Netgen (through signoff's extraction), g++ (C++17), gnuplot from Debian's gnuplot-nox
(for the plots, installed by `make plots`) and `signoff`, the sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every
failure is on the pending list (signoff/pending).

The make targets are listed below.

| Command | What it does |
|---|---|
| `make loop` | builds everything and runs bench loop at the typical corner (about 20 CPU-minutes): block characterisation, model rows, preset search, settling run and the transistor run with its step; prints each run's start and CPU time, every figure and signoff's word on each row, names the rows still pending, and ends with the bench's own status |
| `make model` | runs the loop model alone on the committed tables of the typical corner, in under a minute and without ngspice |
| `make tables` | rewrites the committed table sets (tests/cases/model-tables-*.txt) from bench model at tt, ss and ff (`make -j3 tables` runs them side by side) |
| `make gds` | draws the ILFD (build/gds/ilfd.gds) with layout/ilfd.py, in about a second |
| `make extracted` | extracts the drawn ILFD with Magic (signoff's extraction, from layout/extract.toml) and merges each transistor's fingers into one device (build/layout/ilfd-merged.spice), the netlist that every bench simulates |
| `make plots` | remakes the PNGs of doc/plots/ from bench runs at tt (bench loop only when no run folder of it holds its step response) |
| `make crossings-ilfd` | benches dco and ilfd at the two crossings of design review R16, outside CI |
| `make crossings` | bench loop and the deck benches prescaler, div8 and checker at the four crossings of supply, temperature and passives (benches/crossings/crossings.toml), two runs side by side, outside CI; `CROSSINGS_BENCHES` names fewer benches |
| `make slip-never-flag` | bench slip with the ILFD locked at both edges of its kept code, one slip window each (review R6), at tt, ss and ff, outside CI |
| `make test` | builds, runs the unit tests, then `signoff run` whole on each configuration in signoff/, side by side (ilfd.toml on one core, tubil.toml on seven) |
| `make -C rtl timing` | synthesises the logic for sky130hd and times it at the slow Liberty |
| `make flow` | takes the logic through the kit's OpenROAD flow on two cores into build/flow and prints bench flow's figures (about 25 minutes) |

The model program, build/bin/tubil_model, also runs on its own. Its subcommands are listed below.

| Subcommand | What it does |
|---|---|
| `run TABLES [--seed N]` | the model's rows on one table set |
| `logic [TABLES...] [--case NAME]` | the self-checking logic bench, by default on the three committed table sets |
| `hb ...` | the harmonic-balance locking-range estimate on a described case (`--nonlinearity tanh --injection exp --q 10 --g 0.08 --n 2 --terms 2 --amplitude 0.1,0.5`) or on measured sweeps (`--pair-sweep FILE --tail-sweep FILE`) |
| `model`, `loop`, `ilfd`, `slip` | benches model, loop, ilfd and slip, run by signoff with the corner's settings |
| `merge EXTRACTED SUBCKT OUT` | an extracted netlist with each transistor's parallel fingers merged into one device |

`.ci/run` installs what is missing, runs `make test` and prints the pending list and the CPU time
of each bench and fault run.

## 4. Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| blocks/ | one leaf subcircuit a file; blocks/top/ holds the levels above, blocks/behavioural/ the stand-ins |
| layout/ | the ILFD's klayout.db script and the configuration of its extraction |
| rtl/ | the loop's logic (sequencer, loop filter, delta-sigma, registers, monitor), its d_cosim wrapper, unit and reset benches, timing scripts |
| model/ | the C++17 program: block characterisation and the loop bench (bench/), the loop model (model/), the harmonic-balance estimate (hb/), the logic bench (logic_bench/), and their tests |
| benches/ | ngspice decks of the blocks |
| signoff/ | the sign-off configurations (tubil.toml for the loop, ilfd.toml for the drawn ILFD), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes (notes/), plots and their gnuplot and klayout.db scripts (plots/) |
| tests/ | test inputs (cases/), outside files (fixtures/) and planted faults (faults/) |
