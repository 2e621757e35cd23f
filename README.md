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

The figures of this section come from one clean-clone `.ci/run` of commit b5c7796, except where
a table names a design run. That run signed off the drawn ILFD's configuration (signoff/ilfd.toml:
SIGNOFF PASS) and left the loop's configuration (signoff/tubil.toml) at SIGNOFF OPEN: every
failure was on the pending list (the power row and the four rows of the logic's flow, not built
yet). Each figure says whether it comes from the model, a schematic or the extracted ILFD; every
bench of tubil.toml simulates the schematic blocks with the drawn ILFD's extraction.

### 2.1 Drawn ILFD

The drawn ILFD gave the figures below in signoff/ilfd.toml (bench ilfd on the extraction with its
fingers merged, every other block's schematic).

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| Least locking side after centring, 3.12/3.20/3.28 GHz (%) | ilfd_range, at least 1.5 | 3.14 | 2.83 | 3.10 | extracted, bench ilfd |
| Two-term estimate against the transient range, worst (%) | ilfd_estimate, at most 20, stretch | 27.7 | 44.1 | 24.9 | model against extracted, bench ilfd |
| Area (um2) | reported | 7223.8 | | | layout, signoff/ilfd.toml |
| DRC, LVS | zero errors, match | clean, 47 devices and 12 ports | | | layout, signoff/ilfd.toml |
| CPU time of bench ilfd (s) | plan: 480 | 189 | 200 | 180 | extracted, bench ilfd in tubil.toml |

The estimate's miss is the paper's product form (design note "ILFD bench: harmonic-balance
estimate wider than the transient"); the row is a stretch row and gates nothing.

### 2.2 Loop configuration

The DCO bench gives the band plan and the balance of the tank sides.

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| DCO lowest / highest frequency (GHz) | dco_low at most 3.12, dco_high at least 3.28 | 2.976 / 3.340 | 2.898 / 3.346 | 3.044 / 3.337 | schematic DCO, bench dco |
| Least band overlap (steps) | dco_overlap, at least 0.25 | 1.75 | 1.07 | 2.41 | same |
| Least band overlap, 5 mismatch samples (steps) | dco_overlap_mismatch, at least 0.25 | 1.71 (worst of 5) | | | same |
| Tank swing ratio, tp over tn (R13) | plan: 1 | 1.000 | 1.000 | 1.000 | same |
| Duty cycle at outbuf's output (%) (R13) | plan: 50 | 50.00 | 49.99 | 49.99 | same |

The model bench characterises every block at the corner, writes the tables and runs the loop
model around the Verilated logic. Each row is the worst over reference frequencies of 97.5, 100
and 102.5 MHz.

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| Cold start to 10 ppm over 2 µs (µs) | cold_start, at most 100 | 88.2 | 83.9 | 87.3 | model, bench model |
| Relock after a quarter-cycle step (µs) | relock, at most 3 | 1.75 | 1.63 | 1.92 | model, bench model |
| Tracking bandwidth (MHz) | bandwidth, at most 10 | 6.90 | 5.28 | 6.52 | model, bench model |
| Deterministic jitter, tracking gear (ps pp) | deterministic_jitter, at most 4 | 1.12 | 1.09 | 1.12 | model, bench model |
| Monitor reading against the table (%) | monitor, at most 0.05 | 0.0003 | 0.0010 | 0.0019 | model, bench model |
| Random jitter, 10 kHz to 50 MHz (ps rms) | jitter, at most 2.5 (stretch 2.0) | 0.195 | 0.198 | 0.189 | model estimate from the DCO's impulse sensitivity, .noise at its bias points and the bang-bang limit cycle, bench model |
| DCO phase noise at 1 MHz, of it the bias (dBc/Hz) | | −120.2, −135.7 | −118.5, −128.9 | −119.2, −123.0 | estimate, bench model |
| DCO kicks, double against single charge (% of Γ's peak) | plan: at most 5 | 1.80 | 5.76 (pending) | 5.94 (pending) | schematic, bench model |
| CPU time of bench model (s) | plan: 480 | 251 | 266 | 325 | bench model |
| CPU time of its characterisation (s) | plan: 360 | 193 | 207 | 262 | bench model |

The loop bench uses the specification's two-run form. Run A settles the loop from preset codes
and a phase error of about 150 ps, with the Verilated logic, the transistor detector and DAC, and
a behavioural DCO and divide-by-32 fitted to the DCO at that corner. Run B runs every analog block
as transistors with the logic and slip watch, from lock, for ten reference cycles and then 30 more
after a 20 ps reference step with the gear held in acquisition; the model runs the same start and
step, its DCO offset fitted to run B's ten edges before the step (design note "Loop bench: model
slewing before the step at the preset codes"), and the two are compared on the return time
through the pre-step level.

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| Frequency error over the last 1 µs (ppm) | lock_typical and lock, at most 10 | 0.49 | 0.11 | 1.35 | schematic, bench loop, run A |
| Return after the 20 ps step, transistors / model (cycles) | | 8.21 / 8.14 | 16.64 / 16.38 | 10.68 / 10.69 | schematic, bench loop, run B; model |
| Model's DCO offset fitted before the step (kHz) | | +77.5 | −50.0 | −22.5 | model, bench loop |
| Model against transistors on the return (%) | model_agreement, at most 20 | 0.80 | 1.55 | 0.08 | bench loop |
| Analog supply power (mW) | power row needs the logic too (pending) | 22.1 | 20.9 | 23.2 | schematic, bench loop, run B |
| CPU time of bench loop (s) | plan: 1680 | 721 | 729 | 782 | bench loop |

The slip bench forces the ILFD's code one cycle into a slip window and times the flag.

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| Slip flagged after the forced code (µs) | slip, at most 3 | 1.28 | 1.28 | 1.28 | extracted ILFD and checker on transistors, Verilated logic, bench slip |
| CPU time of bench slip (s) | plan: 900 | 463 | 469 | 485 | bench slip |

The logic's own benches run once, with no analog corner.

| Figure | Row and limit | Value | Run |
|---|---|---:|---|
| Failed checks of the logic bench (111 checks) | logic_bench, 0 | 0 | model, bench logic, on the committed table sets of this release |
| Unknown outputs after reset | logic_reset, 0 | 0 | Icarus, bench reset |

Every planted fault was caught in the same run; the table below lists them.

| Fault (tests/faults/) | Caught by | Run |
|---|---|---|
| circuit-ilfd-trim-bus-reversed.patch: the ILFD's trim bus reversed in schematic and drawing | ilfd_range, 0 % at tt, ss and ff | tubil.toml, bench ilfd on the faulted extraction |
| circuit-dco-band-msb-units.patch: two unit cells too many in the DCO bank's top bit | dco_overlap, −0.39 steps at ss | tubil.toml, bench dco |
| logic-centre-isolated-pass.patch: centring counts a pass beyond a failing code | logic_bench | tubil.toml, bench logic |
| logic-band-reach-target.patch: band search's reach test disabled (design review R20) | logic_bench | tubil.toml, bench logic |
| logic-fail-after-four-tries.patch: FAIL on the fourth failed try | logic_bench | tubil.toml, bench logic |
| layout-trim-track-shared.patch: two trim tracks drawn on one x | lvs | ilfd.toml |

The run took 31 minutes on 8 cores: build and unit tests 3, tubil.toml's rows 17.5 and its fault
runs 10.7; ilfd.toml ran beside it on one core and ended after 11.5. `.ci/run` printed 7227
CPU-seconds of benches and fault runs.

Two earlier clean-clone runs of this release, of commits bfbfa8b and e87297a, gave the same
figure for every row above, on a host that took about twice the CPU time for each bench (bench
model 509 to 656 s a corner, bench slip 813 to 902 s, bench loop 1448 to 1558 s), with the ILFD
fault then aimed at cold_start through three model benches: they took 73 and 82 minutes. The
run of e87297a ended in SIGNOFF FAIL on faults, as the patch logic-band-reach-target.patch no
longer applied after a comment in rtl/tubil_ctrl.sv was reworded; commit f96f2e1 mends its
context. The CPU budgets of the plan that were missed on that host stay in signoff/pending.

### 2.3 Design runs outside CI

The rows below were run during this release with `signoff sim` or a make target, not in CI.

| Figure | Row and limit | tt | ss | ff | Run |
|---|---|---:|---:|---:|---|
| Flags with the ILFD locked at either edge (review R6) | none | 0 | 0 | 0 | extracted ILFD and checker on transistors, `make slip-never-flag` |
| Decision path setup slack at ss_100C_1v60, 102.5 MHz, 5 % derate (ns) | design review R17 | | +1.80 | | `make -C rtl timing` (Yosys and OpenSTA, unsized cells), an earlier release |
| Worst full-cycle setup slack, same check (ns) | flow_setup comes with the flow | | −6.73 | | same |

The block benches below were run once each during design in earlier releases, with `signoff sim`
on the schematic, outside CI. They are not part of the sign-off configuration.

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
| doc/ | design review, design notes (notes/), plots and their gnuplot and klayout.db scripts (plots/) |
| tests/ | test inputs (cases/), outside files (fixtures/) and planted faults (faults/) |
