# Slip bench: forced ILFD code to the slip flag

## 1. Design

Bench `slip` (`tubil_model slip`) judges row slip: the slip flag within 3 µs after a forced ILFD
code puts its free-running frequency 0.5 % beyond the locking edge. One command makes three
ngspice runs at the corner, each one process with its own deck in the run folder, every limit a
count of trials or cycles, 50 time steps a DCO cycle (6.25 ps) and trap integration.

The runs, in the order in which the bench makes them, are listed below.

| Run | Circuit | Figures |
|---|---|---|
| Preset search (preset.cpp, shared with bench loop) | DCO assembly with its loop loads at the band and fine code nearest 3.2 GHz; then the ILFD with its loads | preset_cpu_s |
| Edge search (slip_edges.sp) | ILFD with coil_ilfd, div2_cml, slip_div2, slip_xor and slip_filter, bias; the DCO stand-in below | kept_code, forced_code, forced_edge_locked_ghz, forced_edge_unlocked_ghz, forced_edge_pct, drive_ghz, beyond_pct, edge_trials, edge_cpu_s |
| Forced run (slip_forced.sp) | the same chain with slip_comp, bias enabled by the logic, the Verilated logic through rtl/tubil_logic.spice (d_cosim), reference buffer | track_us, force_cycles, transitions, decisions, flagged, run_cpu_s, detect_us |

The DCO is not simulated in the edge search and the forced run. Its stand-in is a sine on tp and
its mirror about the common mode on tn, each through 10 Ohm, at the swing and common mode that
the preset search measured at the corner (the characterisation's ILFD deck drives the same way,
since the DCO's swing already carries the load). The mirror is a controlled source inside the
stand-in; between the ILFD, the checker and the logic there is no ideal element: the ILFD's
trim inputs come from the logic's output bridges, slip_div2's enable and the bias enable from the
logic, and slip_comp's output goes to the logic's input bridge. The ILFD is the extracted netlist
of the drawn cell (tubil.toml's layout key); every other block is its schematic.

## 2. Logic and the forced code

The logic starts from its presets (preset_start = 1, kept ILFD code = the preset's, gear
automatic) and reaches TRACK in slip watch (mode 0). No DCO, divider or detector runs, so the
detector's decisions come from a bench source that alternates every reference cycle, as a locked
loop's do; the divider's outputs to the logic are held low, which leaves only the monitor's
reading at zero. The reference is a start train of 32 edges 2 ns apart, which takes the logic
through its four register writes and 28 of the 33 cycles that ACQUIRE needs to lock, then
100 MHz from 74 ns, all through 50 Ohm and a kit inverter pair. TRACK comes a few 100 MHz cycles
later, and every slip window runs at 100 MHz.

The code is forced by the cosim wrapper (rtl/tubil_ctrl_cosim.sv), whose new input force_step
(tubil_logic.spice parameter, -8 to 7, 0 none) is added to the logic's ILFD output on the falling
reference edge that ends the first cycle of the first slip window in TRACK, and held. The wrapper
reads the window's timer and the sequencer state from the core, so the window start is the
logic's own, and it brings the window start out (net slip_window) so that the bench can check it.
The product RTL is unchanged. The bench measures the change at the first trim bit's crossing of
half the supply, requires it 0.5 to 1.5 reference cycles after the window start (force_cycles),
and runs to the slip flag or 350 reference cycles (3.5 µs) after the change. With no flag by
then it prints detect_us = 3.5 and says so on stderr.

## 3. Edge search

The edge search uses the ILFD lock test and edge bisection of bench/ilfd_lock.hpp. The kept code
and the code five away (toward lower codes when the kept code is above 10) are measured free
running, which gives the trim law's step. The forced code is the one whose facing edge, taken
3.5 % from its free-running frequency, puts the drive 0.5 % beyond it nearest the kept code's
free-running frequency. Its edge is bracketed from its free-running frequency to 2 % past the
kept code's, then halved seven times (0.04 to 0.05 % of drive). The drive is placed 0.5 % beyond
the nearest frequency that did not lock, so it sits 0.5 % or less beyond the true edge, never
more; the kept code must then lock at that drive, or the bench fails.

## 4. Results

Each corner was run with `signoff sim` on a scratch copy of signoff/tubil.toml that named the
model program built from this tree, before the configuration took the project's merged
extraction of the ILFD: the ILFD is Magic's extraction of the drawn cell of that time, simulated
finger by finger, and every other block is its schematic. ff is one whole run. At tt the first
whole run was stopped by signoff's 30-minute time-out during its forced run, and at ss the first
whole run was stopped by hand in its forced run for the same time-out; each corner's forced run
was then made alone, with that first run's preset and its kept code, forced code and drive given
by hand (`--preset FILE --kept N --forced N --drive-ghz F`). The figures below come from those
runs.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| Kept code, forced code | 11, 6 | 9, 13 | 8, 14 |
| Forced code's edge facing the drive | upper | lower | lower |
| Edge: last locked / first not locked (GHz, drive side) | 3.26307 / 3.26454 | 3.22521 / 3.22378 | 3.22485 / 3.22327 |
| Drive (GHz) | 3.28087 | 3.20766 | 3.20715 |
| TRACK entry (µs) | 0.119 | 0.119 | 0.119 |
| Code change after the window start (reference cycles) | 1.0001 | 1.0001 | 1.0001 |
| slip_comp transitions / decisions, change to flag or limit | 110 / 128 | 0 / 350 | 121 / 128 |
| slip.detect_us (row slip, at most 3) | 1.28 | 3.5, no flag | 1.28 |

At tt and ff the flag came at the end of the window in which the code changed, 127 cycles after
the change, with the ILFD beating against the drive. At ss the ILFD held lock at the forced code
for the whole 3.5 µs and row slip fails there; design note "Slip bench: a locked ILFD holds lock
past the edge that the search finds" gives the cause and the fix, which is not made yet. The
never-flag cases of design review R6 are in design note "Slip checker: never-flag cases at the
locking edges".

## 5. CPU time

The CPU time of each part, as the bench printed it, is listed below in seconds; the machine ran
six to eight other ngspice processes at the time.

| Part | tt | ss | ff |
|---|---:|---:|---:|
| Preset search | 249 | 261 | 171 |
| Edge search (9 trials and 2 to 3 free-running probes) | 645 | 491 | 312 |
| Forced run | 1182 | 2789 | 1184 |
| Whole bench | 2076 | 3542 | 1671 |

Every corner is over the review's budget of 15 CPU-minutes (900 s), by 2 to 4 times; the ss run
is the longest because it ran to the 3.5 µs limit without a flag. Design note "Slip bench: CPU
time over budget with the extracted ILFD" gives the cause. The configuration now simulates the
project's merged extraction of the ILFD (34 transistors in place of 298 fingers), which bench
ilfd measured at about a fifth of the time; the slip bench has not been run on it yet.

## 6. Figure names

signoff names each figure after the bench, so detect_us is slip.detect_us. The other figures are
printed for the review and have no row.
