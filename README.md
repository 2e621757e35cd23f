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

Two runs stand behind this section. The ILFD's own configuration (signoff/ilfd.toml) passed whole
in a clean-clone `.ci/run` of commit c7858af: SIGNOFF PASS with DRC, LVS, extraction, row
ilfd_range and the layout fault. The figures of the loop's configuration (signoff/tubil.toml)
below are from the previous release's clean-clone run, on the schematic ILFD, except where a row
names a design run of this release; the clean-clone run of tubil.toml for this release is named
in section 2.3. Each figure says whether it comes from the model, a schematic or the extracted
ILFD.

### 2.1 Drawn ILFD

The drawn ILFD gave the figures below in signoff/ilfd.toml (clean-clone `.ci/run`, commit
c7858af; bench ilfd on the extraction with its fingers merged, every other block's schematic).

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| Least locking side after centring, 3.12/3.20/3.28 GHz (%) | ilfd_range, at least 1.5 | 3.14 | 2.83 | 3.10 | extracted, bench ilfd |
| Two-term estimate against the transient range, worst (%) | ilfd_estimate, at most 20, stretch | 27.7 | 44.1 | 24.9 | model against extracted, bench ilfd |
| Area (um2) | reported | 7223.8 | | | layout, signoff/ilfd.toml lvs |
| DRC, LVS | zero errors, match | clean, 47 devices and 12 ports | | | layout, signoff/ilfd.toml |
| CPU time of bench ilfd (s) | plan: 480 | 465 | 495 | 461 | extracted, bench ilfd |

The estimate's miss is the paper's product form (design note "ILFD bench: harmonic-balance estimate wider than the transient"); the row is a stretch row and gates nothing.

### 2.2 Slip and never-flag, design runs of this release

The rows below were run once a corner with `signoff sim` during this release, on the merged
extraction of the ILFD (design notes "Slip bench: forced ILFD code to the slip flag", "Slip
checker: never-flag cases at the locking edges" and "DCO: tail filter against the bias's 1/f
noise").

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| Slip flagged after the forced code (us) | slip, at most 3 | 1.28 | 1.28 | 1.28 | extracted ILFD and checker on transistors, Verilated logic, bench slip |
| Flags with the ILFD locked at either edge (review R6) | none | 0 | 0 | 0 | same, `make slip-never-flag`, outside CI |

### 2.3 Loop configuration, clean-clone run of this release

In the clean-clone `.ci/run` of commit c7858af, `signoff run signoff/tubil.toml` stopped before
any check with "SIGNOFF ERROR: build/signoff/tubil holds files that signoff did not write": a CI
run stopped a few minutes earlier had left processes that wrote into the new clone's build
folder. The configuration was run again on its own in that clone from 06:51 UTC; the benches
below had finished when this section was written, and its verdict, with the loop, slip and fault
runs, was not in yet.

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| DCO lowest / highest frequency (GHz) | dco_low at most 3.12, dco_high at least 3.28 | 2.976 / 3.340 | 2.898 / 3.346 | 3.044 / 3.337 | schematic DCO, extracted ILFD, bench dco |
| Least band overlap (steps) | dco_overlap, at least 0.25 | 1.75 | 1.07 | 2.41 | same |
| Least locking side after centring (%) | ilfd_range, at least 1.5 | 3.14 | 2.83 | 3.10 | extracted, bench ilfd |
| Cold start (us) | cold_start, at most 100 | 88.7 | 82.8 | 87.4 | model, bench model |
| Relock (us) | relock, at most 3 | 1.74 | 1.66 | 41.0, a lower bound (missed, pending) | model, bench model |
| Tracking bandwidth (MHz) | bandwidth, at most 10 | 6.34 | 4.90 | 5.89 | model, bench model |
| Deterministic jitter (ps pp) | deterministic_jitter, at most 4 | 1.12 | 1.09 | 1.12 | model, bench model |
| Monitor against the table (%) | monitor, at most 0.05 | 0.0008 | 0.0021 | 0.0013 | model, bench model |
| Random jitter, 10 kHz to 50 MHz (ps rms) | jitter, at most 2.5 (stretch 2.0) | 0.197 | 0.207 | 0.203 | model estimate from DCO impulse sensitivity, .noise and the bang-bang limit cycle, bench model |
| DCO phase noise at 1 MHz, of it the bias (dBc/Hz) | | -120.2, -135.7 | -118.5, -128.9 | -119.2, -123.0 | estimate, bench model |
| CPU time of bench model (s) | plan: 480 | 544 | 557 | 650 | bench model |
| Frequency error over the last 1 us (ppm) | lock_typical and lock, at most 10 | 0.49 | 0.11 | 1.35 | schematic blocks and extracted ILFD, bench loop, run A |
| Model against transistors on the step return (%) | model_agreement, at most 20 | 24.3 (missed, pending) | 3.7 | not in yet | bench loop |
| Analog supply power (mW) | power row needs the logic too | 22.1 | 20.9 | not in yet | bench loop, run B |
| Slip flagged after the forced code (us) | slip, at most 3 | 1.28 | 1.28 | 1.28 | extracted ILFD and checker on transistors, Verilated logic, bench slip |
| CPU time of bench slip (s) | plan: 900 | 817 | 821 | 842 | bench slip |

### 2.4 Previous release's loop figures (schematic ILFD)

The DCO bench gives the band plan and the balance of the tank sides.

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| DCO lowest frequency (GHz) | dco_low, at most 3.12 | 2.984 | 2.907 | 3.052 | schematic, bench dco |
| DCO highest frequency (GHz) | dco_high, at least 3.28 | 3.352 | 3.361 | 3.347 | schematic, bench dco |
| Least band overlap (steps) | dco_overlap, at least 0.25 | 1.75 | 1.06 | 2.41 | schematic, bench dco |
| Least band overlap, 5 mismatch samples (steps) | dco_overlap_mismatch, at least 0.25 | 1.65 (worst of 5) | | | schematic, bench dco |
| Tank swing ratio, tp over tn (R13) | plan: 1 | 1.001 | 1.000 | 1.000 | schematic, bench dco |
| Duty cycle at outbuf's output (%) (R13) | plan: 50 | 49.99 | 49.99 | 49.99 | schematic, bench dco |

The model bench characterises every block at the corner (about 6 CPU-minutes of ngspice), writes
the tables and runs the loop model around the Verilated logic. Each row is the worst over
reference frequencies of 97.5, 100 and 102.5 MHz.

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| Cold start to 10 ppm over 2 µs (µs) | cold_start, at most 100 | 71.1 | 69.6 | 72.2 | model, bench model |
| Relock after a quarter-cycle step (µs) | relock, at most 3 | 1.75 | 1.73 | 1.94 | model, bench model |
| Tracking bandwidth (MHz) | bandwidth, at most 10 | 8.05 | 5.11 | 7.17 | model, bench model |
| Deterministic jitter, tracking gear (ps pp) | deterministic_jitter, at most 4 | 1.29 | 1.13 | 1.12 | model, bench model |
| Monitor reading against the table (%) | monitor, at most 0.05 | 0.000006 | 0.000009 | 0.000004 | model, bench model |
| Random jitter, first estimate (ps rms) | not the jitter row | 0.20 | 0.19 | 0.16 | model estimate, bench model |
| Detector offset (ps) | | 55.5 | 95.6 | 34.7 | schematic, bench model |
| ILFD locking range at the code nearest 3.2 GHz (±%) | estimate for ilfd_range | 4.56 | 4.43 | 4.52 | harmonic-balance estimate on schematic sweeps, bench model |

The random-jitter figure is an estimate from Leeson's form of the measured tank and the detector's
noise, run through the model; the devices are silent in every transient, and the jitter row waits
for the impulse-sensitivity estimate.

The loop bench uses the specification's two-run form, because the whole transistor deck runs at
about 85 time steps per CPU-second. Run A settles the loop from preset codes and a phase error of
about 150 ps, with the Verilated logic, the transistor detector and DAC, and a behavioural DCO and
divide-by-32 fitted to the DCO at that corner. Run B runs every analog block as transistors with
the logic and slip watch, from lock, for ten reference cycles and then 30 more after a 20 ps
reference step with the gear held in acquisition by its bring-up register; the model runs the
same start and step, and the two are compared on the return time through the pre-step level.

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| Frequency error over the last 1 µs (ppm) | lock_typical and lock, at most 10 | 0.72 | 0.13 | 0.24 | schematic, bench loop, run A |
| Lock output rises (µs) | | 1.05 | 0.79 | 0.98 | schematic, bench loop, run A |
| DCO cycles per divided cycle | 32 | 32 | 32 | 32 | schematic, bench loop, run B |
| First correction's sign | +1 is right | +1 | +1 | +1 | schematic, bench loop, run B |
| Return after the 20 ps step, transistors (cycles) | | 11.1 | 13.7 | 10.7 | schematic, bench loop, run B |
| Return after the 20 ps step, model (cycles) | | 10.5 | 15.2 | 8.6 | model, bench loop |
| Model against transistors on the return (%) | model_agreement, at most 20 | 5.1 | 11.7 | 19.7 | bench loop |
| Analog supply power (mW) | power row needs the logic too | 22.2 | 21.0 | 23.5 | schematic, bench loop, run B |
| Preset band, fine and ILFD codes | | 40, 74, 8 | 45, 55, 9 | 33, 88, 8 | schematic, bench loop, preset search |

The logic's own benches run once, with no analog corner; the timing check is a design run.

| Figure | Row and limit | Value | Run |
|---|---|---:|---|
| Failed checks of the logic bench (105 checks) | logic_bench, 0 | 0 | model, bench logic, on the committed table sets |
| Unknown outputs after reset | logic_reset, 0 | 0 | Icarus, bench reset |
| Decision path setup slack at ss_100C_1v60, 102.5 MHz, 5 % derate (ns) | design review R17 | +1.80 | design run of `make -C rtl timing` (Yosys and OpenSTA, unsized cells), outside CI |
| Worst full-cycle setup slack, same check (ns) | flow_setup comes with the flow | −6.73 | design run of `make -C rtl timing` (Yosys and OpenSTA, unsized cells), outside CI |

Both planted faults are caught in the same run: the swapped ILFD trim bits fail row cold_start
at every corner, and the centring slip fails row logic_bench. CPU time per bench and corner is
printed by `.ci/run`; in this run the loop bench took 1186 to 1266 CPU-seconds a corner, the model
bench 375 to 416 (characterisation 324 to 362) and the DCO bench 197 to 223 (ngspice's analysis
time, with all eight cores busy; 110 to 146 in design runs on a quieter machine).

The block benches below were run once each during design with `signoff sim` on the schematic,
outside CI. They are not part of the sign-off configuration.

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
| `make slip-never-flag` | bench slip with the ILFD locked at both edges of its kept code, one slip window each (review R6), at tt, ss and ff, outside CI |
| `make test` | builds, runs the unit tests, then `signoff run` whole on each configuration in signoff/ |
| `make -C rtl timing` | synthesises the logic for sky130hd and times it at the slow Liberty |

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
| doc/ | design review, design notes (notes/), plots and their gnuplot and klayout.db scripts (plots/) |
| tests/ | test inputs (cases/), outside files (fixtures/) and planted faults (faults/) |
