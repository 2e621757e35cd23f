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
| Edge search (slip_edges.sp) | ILFD with coil_ilfd, div2_cml, slip_div2, slip_xor and slip_filter, bias; the DCO stand-in below | kept_code, forced_code, forced_edge_locked_ghz, forced_edge_unlocked_ghz, drive_ghz, beyond_pct, edge_trials, edge_cpu_s |
| Forced run (slip_forced.sp) | the same chain with slip_comp, bias enabled by the logic, the Verilated logic through rtl/tubil_logic.spice (d_cosim), reference buffer | track_us, force_cycles, transitions, decisions, flagged, run_cpu_s, detect_us |

The DCO is not simulated in the edge search and the forced run. Its stand-in is a sine on tp and
its mirror about the common mode on tn, each through 10 Ohm, at the swing and common mode that
the preset search measured at the corner (the characterisation's ILFD deck drives the same way,
since the DCO's swing already carries the load). The mirror is a controlled source inside the
stand-in; between the ILFD, the checker and the logic there is no ideal element: the ILFD's
trim inputs come from the logic's output bridges, slip_div2's enable and the bias enable from the
logic, and slip_comp's output goes to the logic's input bridge. The ILFD is the drawn cell's
extraction with its fingers merged (tubil.toml's extracted key); every other block is its
schematic.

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
free-running frequency. Its edge is then searched as the forced run reaches it: each trial locks
the kept code at the trial's drive frequency, switches the trim code to the forced one with the
drive untouched, and judges lock after the trim has settled. The bracket spans 2 % either side of
the kept code's free-running frequency and is halved seven times (0.03 % of drive). The drive is
placed 0.5 % beyond the nearest frequency at which the forced code did not hold lock, so it sits
0.5 % or less beyond the true edge, never more; the kept code must then lock at that drive, or
the bench fails.

A first version searched the forced code's edge with lock trials at that code alone, each after
a jump of the drive's phase; that finds the edge at which the ILFD pulls in, and a locked ILFD
holds lock beyond it (design note "Slip bench: a locked ILFD holds lock past the edge that the
search finds").

## 4. Results

Each corner was run once with `signoff sim` on a scratch copy of signoff/tubil.toml that named the
model program built from this tree; the ILFD is the project's merged extraction of the drawn cell
as built at 04:21 UTC, every other block its schematic. The figures are listed below.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| Kept code, forced code | 9, 14 | 9, 13 | 8, 14 |
| Forced code's hold edge facing the drive | lower | lower | lower |
| Edge: last held / first not held (GHz, drive side) | 3.22082 / 3.21982 | 3.20863 / 3.20763 | 3.21262 / 3.21162 |
| Drive (GHz) | 3.20372 | 3.19160 | 3.19556 |
| TRACK entry (µs) | 0.119 | 0.119 | 0.119 |
| Code change after the window start (reference cycles) | 1.0001 | 1.0001 | 1.0001 |
| slip_comp transitions / decisions, change to flag | 118 / 128 | 102 / 128 | 120 / 128 |
| slip.detect_us (row slip, at most 3) | 1.28 | 1.28 | 1.28 |

The flag comes at the end of the window in which the code changed, 127 cycles after the change,
with the ILFD beating against the drive.

The first version of the bench (pull-in edge, section 3) was run on Magic's extraction simulated
finger by finger, before the configuration took the merged one. ff was one whole run; at tt and
ss the first whole run was stopped during its forced run (at tt by signoff's 30-minute time-out,
at ss by hand for the same time-out), and the forced run was then made alone with that run's
preset, codes and drive given by hand (`--preset FILE --kept N --forced N --drive-ghz F`). Its
figures are listed below.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| Kept code, forced code | 11, 6 | 9, 13 | 8, 14 |
| Pull-in edge: last locked / first not locked (GHz) | 3.26307 / 3.26454 | 3.22521 / 3.22378 | 3.22485 / 3.22327 |
| Drive (GHz) | 3.28087 | 3.20766 | 3.20715 |
| slip_comp transitions / decisions | 110 / 128 | 0 / 350 | 121 / 128 |
| slip.detect_us | 1.28 | 3.5, no flag | 1.28 |

At ss that version's ILFD held lock at the forced code for the whole 3.5 µs, which led to the hold
edge; the same version on the merged extraction at ss flagged at 1.28 µs (drive 3.19299 GHz, 99
transitions), since there the two edges lie only 0.1 % apart.

## 5. CPU time

The CPU time of each part, as the bench printed it, is listed below in seconds; the machine ran
four to eight other ngspice processes at the time.

| Part | tt | ss | ff |
|---|---:|---:|---:|
| Preset search | 84 | 81 | 85 |
| Edge search (17 trials, 2 free-running probes) | 186 | 227 | 222 |
| Forced run | 508 | 442 | 486 |
| Whole bench | 782 | 754 | 796 |

Every corner is under the review's budget of 15 CPU-minutes (900 s). The first version on Magic's
unmerged extraction took 2076 (tt), 3542 (ss) and 1671 (ff) CPU-seconds, two to four times the
budget (design note "Slip bench: CPU time over budget with the extracted ILFD").

## 6. Figure names

signoff names each figure after the bench, so detect_us is slip.detect_us. The other figures are
printed for the review and have no row.
