# Logic: OpenROAD flow at the slow and fast corners

## 1. Flow

The logic (top tubil_ctrl, the sources of rtl/sources.mk) is taken from SystemVerilog to GDS by
the kit's stock OpenROAD-flow-scripts on platform sky130hd. `flow/run.sh` runs
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with every output under its work
folder (build/flow for `make flow`, the run folder for bench flow), then measures the final
layout with flow/figures.tcl and combines the figures with flow/figures.py. Nothing of
$FLOW_HOME is copied.

The flow repairs at two corners (CORNERS = slow fast), sky130_fd_sc_hd__ss_100C_1v60 and
sky130_fd_sc_hd__ff_n40C_1v95, the kit's extremes nearest 1.71 to 1.89 V and -40 to 125 C.
Synthesis reads the sources with read_slang, keeps Yosys's carry-lookahead adders
(SYNTH_ARGS = -noabc, no adder map) and maps at the slow Liberty. Hold is repaired with a
margin of 0.10 ns. After global routing the flow's own repair is replaced by slew, load, hold
and antenna repair (flow/global_route_repair.tcl), for the reason given in section 4.

The figures are read in one OpenROAD session for each corner, with that corner's Liberty alone,
the committed SDC, propagated clocks and parasitics extracted by OpenRCX from the routed layout
(sky130A's rules.openrcx.sky130A.max.calibre at slow, .min.calibre at fast). A net with a load
and no parasitics fails the run. The router's own check (check_drc) and check_antennas then
run on the final layout.

## 2. Constraints

The SDC (flow/tubil_ctrl.sdc) times ref_clk at 102.5 MHz (9.756 ns), the fastest reference
accepted, with a derate of 0.95 early and 1.05 late on cells and nets and a clock uncertainty
of 0.10 ns for setup and 0.05 ns for hold. The port budgets are listed below.

| Ports | Budget | Reason |
|---|---|---|
| early, slip | input 0.2 to 2.0 ns after the rising edge, driver inv_2 | bbpd and slip_comp decide within 2 ns at the slow corner and end in a 0.84/1.68 um inverter |
| band, fine, ilfd, en_slip_div2, en_checker | output within 3.5 ns of the falling edge, 50 fF | a new code has passed the DAC (0.16 ns) before the next decision, 4.88 ns after the falling edge |
| div_rst_n | output within 3.5 ns of the rising edge, 50 fF | as for the codes |
| reg_sel, reg_write, reg_addr, reg_wdata, rst_n | input 0.2 to 2.0 ns after the rising edge, driver buf_2 | the host's flip-flops on the reference |
| reg_rdata, lock, slip_flag, gear, state | output 1.0 ns before the next rising edge, 50 fF | the host's setup and wire |
| div_state | at most 1.0 ns from the port to its first register | its Gray bits must land within one eighth of a divided period (1.22 ns) |
| div_clk domain to ref_clk domain | at most 1.5 ns register to register, clock latency left out, no hold check | the count is read two eighths (2.44 ns) after its own edge, and div_clk's tree takes up to 0.72 ns |

The reset does not reach the divided-clock registers in a timed way. That path is cut, because
div_rst_n holds the divider, and so div_clk, until well after rst_n is released. The fanout
limit is 20, above the clock tree's leaves of 16 sinks and a dummy load.

## 3. Results

The bench's first run (`signoff sim signoff/tubil.toml flow`, one core) was stopped by signoff at
its limit of 30 minutes, in detailed routing. Design run E then took attempt 3's synthesis,
placement and clock tree (before the loop-step change of section 4), global routing, its repairs,
detailed routing and the final steps of the committed flow, measured by flow/figures.tcl and
flow/figures.py as the bench does. The bench then ran whole on two threads
(`signoff sim signoff/tubil.toml flow -j 1` on the tree of commit 2102fab, which holds the
monitor's modes and the MEASURE state), and exited with flow_hold met and the other three rows
missed. Both runs are listed below.

| Figure | Bench run, slow | Bench run, fast | Run E, slow | Run E, fast | Row and limit |
|---|---:|---:|---:|---:|---|
| Worst setup slack (ns) | -4.341 | +0.804 | -3.663 | +0.821 | flow_setup, at least 0 |
| Worst hold slack (ns) | +0.421 | +0.109 | +0.178 | +0.108 | flow_hold, at least 0 |
| Slew, capacitance and fanout violations | 0 | 0 | 0 | 0 | flow_electrical, 0 with antennas |
| Antenna violations (final layout) | 2 | | 0 | | flow_electrical |
| Router DRC on the final layout | 1 | | 1 | | flow_drc, 0 |
| Logic cells | 5 200 | | 4 703 | | reported |
| Cell area (um2) | 46 806 | | 41 889 | | reported |
| Die area (um2) | 92 370 | | 85 650 | | reported |
| CPU time (s) | 1 478 | | about 1 420 | | plan: 600 |

The bench run took 14.5 minutes of wall time on two threads. The monitor's modes and MEASURE
state account for the larger cell count, and the worse setup slack lies on the same loop path as
in section 4.

Logic cells are the placed cells that have an output, so fill, decap, tap and diode cells are
left out. The only DRC violation and its cause are in section 5.

## 4. Failure: setup at the slow corner

The first run used the platform's adder map, which puts the adders onto the kit's full-adder
cells. Its worst setup slack after the clock tree was -10.4 ns at the slow corner (placement
parasitics), along ripple chains of fa_2 cells from the loop registers to the fine code. The
table below gives that run and the three recorded attempts with flow settings. Each slack is
the flow's own figure after the clock tree's repair (placement parasitics, slow corner) and,
where the run finished, the figure of section 1 on the extracted layout.

| Run | Settings | After the tree (ns) | Final, extracted (ns) | CPU (s) |
|---|---|---:|---:|---:|
| First | platform defaults, adders onto fa and ha cells | -10.61 before repair | not routed | |
| Attempt 1 | SYNTH_ARGS = -noabc, no adder map | -3.71 | -3.82 | 1386 in the flow |
| Attempt 2 | as 1, mapped at the slow Liberty | -3.58 | not routed | |
| Attempt 3 | as 2, setup repair after global routing left out | -3.46 | -3.65 | 1659 |

Setup repair after global routing took 403 and 516 CPU-seconds in attempts 1 and 2 and ended
0.3 ns below the figure after the tree (global-route parasitics against placement ones), so
attempt 3 and the committed flow leave it out.
The flow's sizing and buffering gain about 0.5 ns on this logic, far from the 3.7 ns missing.

The paths that miss at the slow corner fall into four groups, listed below for attempt 3's
final layout (231 endpoints in all).

| Paths | Worst slack (ns) | Endpoints | Source |
|---|---:|---:|---|
| slip_threshold and preset_request (rising edge) through the sequencer into the falling-edge registers, half cycle | -3.52 | 147 | tubil_ctrl.sv |
| loop registers through gain selection, the output add, saturation and the delta-sigma to the fine code and band, full cycle | -3.65 | 53 | tubil_loop_step.sv, tubil_pi_filter.sv, tubil_delta_sigma.sv |
| divided count to the monitor and probe counts, full cycle | -1.95 | 8 | tubil_ctrl.sv |
| outputs (reg_rdata, codes and enables) behind a clock tree of 1.3 to 1.5 ns | -1.20 | 23 | port budgets of section 2 |

The first group is half a cycle long. slip_threshold and preset_request are written on the
rising edge and read by the falling-edge sequencer and loop, which leaves 4.88 ns for a 16-bit
compare and the sequencer's next state. A falling-edge copy of slip_threshold, or slip_over
registered with slip_count, gives these paths a whole cycle. tubil_ctrl.sv is not changed here.

In the arithmetic files one change was made. The run flags (run_past_lock and the others) are
set only with a run of one or more and cleared with the run, so the test of run_length against
zero that led every gain selection was dropped from tubil_loop_step.sv. The unit bench (163
passed), the logic bench (0 failures) and the model's cold starts at tt, ss and ff (`run
--trace`, band, fine, ilfd, state and lock every cycle, 30 416 to 31 435 lines a corner) gave
output identical to the code before the change. Attempts 1 to 3 and run E ran before it. The
bench's own run, which has it, reached -3.17 ns after the clock tree against -3.46 ns for
attempt 3, before signoff stopped it in detailed routing. The full
cycle from the loop registers to the fine code still holds the run flags, the lock test, two
gain selections, a 19-bit add with saturation, the delta-sigma's 13-bit add and the rail hop;
closing it needs that cycle split, not a local change.

## 5. Failure: one DRC violation that the router's report leaves out

check_drc on the final layout finds one violation (NS Metal on li1, 0.105 by 0.015 um, at the
output of a nor3_1 on net _3140_) in attempt 3 and in run E, while the router's own report of
its last pass (5_route_drc.rpt) lists none. In attempt 3 the router ran a second pass for a
diode added after it, so the committed flow adds the diodes after global routing with a ratio
margin of 30 and does no antenna repair after detailed routing. Run E, without that second pass,
shows the same violation, so the second pass is not its cause. The cause is not traced yet, and
flow_drc stays open with a count of 1.

## 6. Failure: repair after the flow's antenna step

The first bench run of the committed flow stopped in repair_design, at the start of
flow/global_route_repair.tcl, with EST-0104 (inconsistent parasitics state). The flow's own
antenna step had just added one diode after global routing. Parasitics estimated again before
the repair did not help. The flow's antenna step after global routing is now off
(SKIP_ANTENNA_REPAIR = 1), and repair_antennas runs last in flow/global_route_repair.tcl, after
the slew, load and hold repairs.

## 7. Open

The setup row stays open until the half-cycle paths of tubil_ctrl.sv and the loop's full cycle
are restructured. The flow takes about 1 400 to 1 700 CPU-seconds on one core against the plan's
10 minutes, and more than the bench's 30 minutes of wall time, which is now 60. Pin access
runs twice, 160 to 200 CPU-seconds in global routing and again in detailed routing, and the
detailed router's passes take 400 to 750 CPU-seconds for about 4 700 cells on one core. No
DRC of the GDS by KLayout or Magic is run, as it would not fit that budget.

## 8. Attempts at the DRC and antenna violations

Two design runs of the whole flow on two threads, each from commit 2f0dbb3 with one setting
changed, were measured as the bench does. They are listed below with the bench run of section 3.

| Run | Change | Setup slack, slow (ns) | DRC | Antenna | CPU (s) |
|---|---|---:|---:|---:|---:|
| bench run, 2102fab | none | -4.341 | 1 | 2 | 1 478 |
| A | the flow's antenna repair after detailed routing on (SKIP_ANTENNA_REPAIR_POST_DRT = 0) | -4.342 | 1 | 0 | 2 097 |
| B | one site of padding each side in detailed placement (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1) | -4.442 | 1 | 0 | 1 430 |

Both cleared the antenna violations, B at less CPU, so B is in the committed flow. Neither moved
the DRC violation on li1, which with the second routing pass taken out in run E (section 5) makes
three attempts on it.
