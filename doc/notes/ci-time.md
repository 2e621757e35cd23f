# CI time: clean-clone runs against the 30-minute aim

## 1. Runs

The clean-clone runs of `.ci/run` in this release are listed below, with their wall time on
8 cores and the CPU total of .ci/run's table (every bench and corner, fault runs included).

| Commit | Host | Wall time (min) | CPU total (s) | Longest path |
|---|---|---:|---:|---|
| e87297a | slower host, about twice the CPU a bench | 82 | | fault runs of the ILFD fault through bench model |
| bfbfa8b | slower host | 73 | | the same |
| b5c7796 | this host | 31 | 7227 | tubil.toml's rows 17.5, its fault runs 10.7 |
| 92fa3ba | this host | 33 | 7514 | the same |
| 507eedc | this host | 39 | 9390 | tubil.toml's rows 23.5 (bench flow 1604 CPU-s on two threads), its fault runs 12.2 |

The run of 507eedc adds bench flow (the logic through the OpenROAD flow, about 15 minutes of
wall time), the logic's synthesis and power in bench loop (about 8 CPU-seconds a corner) and the
flow's figure tests. signoff/ilfd.toml runs beside tubil.toml on one core and ends first.

## 2. Attempts

The changes below were made to shorten CI, each judged by the runs named.

| Attempt | Change | Effect |
|---|---|---|
| 1 | Bench loop in the two-run form, with one transistor run from lock and the step in the acquisition gear (design review R19; design note "Loop bench: whole transistor deck exceeds 30 CPU-minutes a corner") | about 90 CPU-minutes a corner for the whole deck down to 12 to 14 |
| 2 | Bench slip on the merged extraction, with a start train, the forced code from two probes and KLU (design note "Slip bench: CPU time over budget with the extracted ILFD") | 1671 to 3542 CPU-seconds a corner down to 479 to 497 in the run of 507eedc |
| 3 | The ILFD trim-bus fault aimed at row ilfd_range (bench ilfd) in place of cold_start (bench model), commit b5c7796 | fault runs 34 minutes down to 10.7 |
| 4 | Bench flow on two threads (commit 2102fab) | 24.6 minutes of wall time on one thread down to about 15 |

## 3. Open

The run of 507eedc took 39 minutes against the aim of 30. Bench flow's detailed routing (400 to
750 CPU-seconds) and its two pin-access passes now set a long path beside bench loop (744 to 858
CPU-seconds a corner), and the fault runs follow the rows. The next step is the flow's CPU
(design note "Logic: OpenROAD flow at the slow and fast corners", section 7).

On this host benches model and slip stay within their plan budgets of 8 and 15 CPU-minutes
(model 293 to 354 s with its characterisation 231 to 298 s against 360, slip 479 to 497 s in the
run of 507eedc). On the slower host of bfbfa8b and e87297a they did not (model 509 to 656 s with
its characterisation 404 to 543 s, slip 813 to 902 s), so both budgets stand open for that host.
