.. ============================================================================================
.. design_review.rst                          Faults found in the TUBIL plan and their cover
.. ============================================================================================

=====================
TUBIL design review
=====================

1. Method
=========

The plan was read against the requirements by reviewers who had no part in it. Each read worked
concrete cases through the plan in numbers (headroom, range, stability, start-up, the logic's
sequences and the CPU time of the longest run) and kept only faults with a failing case. A second
review of the plan later added R10 to R12. A review of the first transistor loop (every block
netlist, the top level, the loop bench and one clean-clone run's waveforms) and a further read of
the plan for the remaining parts added R13 to R19. R20 came from a logic-bench case that failed on
the tables of the drawn ILFD. The plan now carries every fix below, and no limit was eased.

2. Findings
===========

The table below gives each finding, its severity, the fix and the test or run that covers it. The
last column says whether that test exists in this release or which later part will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After band search the phase error is uniform over ±5 ns, and full fine deflection removes
       only 1.3 ns in 32 cycles, so a run-of-32 abort failed most acquisitions and sent TRACK back
       to band search after a quarter-cycle step.
     - Blocks cold start, relock and lock.
     - No run rule in ACQUIRE, which fails on a band rail or after 2048 cycles. In TRACK a long
       run only switches to the acquisition gear, with every code kept. The try count clears at
       every lock.
     - Logic-bench case acquire_entry (±5 ns with ±½ band step of frequency error, every
       corner), the model's cold start (row cold_start), and the transistor loop's preset phase
       error (bench loop).
   * - R2
     - A quarter-cycle reference step (2.56 ns at 97.5 MHz) takes 5.8 to 6.7 µs to slew with the
       fine headroom left at the worst kept code.
     - Blocks relock.
     - Band boost of up to ±2 codes while the detector's run lasts, a fine range of at least two
       band steps, relock timed to ±10 ps held for 1 µs, and a 128-cycle lock test after relock.
     - Row relock in bench model (steps of both signs at 97.5 and 102.5 MHz from the worst kept
       fine code, every corner) and logic-bench case relock. The fine range is printed by bench
       dco.
   * - R3
     - Binary search returns a band up to one step from its mid code, and one count in 512 is
       about a band step, so 30 % of targets were out of fine reach.
     - Blocks cold start.
     - Count the TSPC state with the divider cycles, keep the nearer neighbour with a seventh
       probe, and hop the band when the fine code comes within 1/8 of a rail.
     - Logic-bench case band_target (targets 0.6, 0.9 and 1.1 steps from a band's mid code,
       every corner) and row cold_start.
   * - R4
     - 3 mA in a 1.5 nH tank gives about 0.4 V differential peak after tank losses, half of the
       ILFD's planned injection.
     - Risks the ILFD locking range.
     - A 2.5 nH, 1.0 pF tank at 4 mA, with at least 0.8 V at ss and every code.
     - Bench dco prints the swing at every corner. The ILFD bench drives at that swing once the
       extracted ILFD bench is built.
   * - R5
     - With an even number of passing codes the kept trim code can sit a whole step from the
       range's centre, leaving 1.4 % against the 1.5 % row.
     - Blocks the ILFD locking-range row.
     - Trim step at most 1.0 % and a locking range of at least ±3.0 % about a code's centre.
     - Logic-bench case even_run. The extracted ILFD bench with centring at 3.12, 3.20 and
       3.28 GHz is not built yet.
   * - R6
     - A locked ILFD at quadrature puts the filtered XOR at the comparator's threshold, where a
       memoryless comparator flips about 63 times in 128 cycles, as often as a real slip.
     - Risks slip detection, the locking-range row and cold start.
     - Hysteresis of 10 to 15 mV from the comparator's last decision, and a slip_div2 path delay
       that puts mid-range lock near 0° or 180°.
     - The checker bench counts transitions at 0°, 90° and 180° lock and in a beat. The slip
       bench with the logic comes later.
   * - R7
     - slip_div2's clock pair adds about 12.6 fF a tank side, moving the DCO by about 0.9 band
       step when it is switched between calibration and tracking.
     - Risks lock and cold start.
     - Apply the enable only at BIAS and through a recalibration; slip watch switches only the
       XOR, comparator and counter.
     - Bench dco prints the enable's frequency shift, and logic-bench case slip_enable writes
       the enable in TRACK.
   * - R8
     - A proportional step of one LSB (0.6 ps) puts the bang-bang bandwidth near 20 MHz with
       7 to 10 dB of peaking.
     - Blocks the bandwidth row.
     - Fractional gains with a first-order ΔΣ on the fine code, tracking Kp of 1/8 to 1/16 LSB.
     - Built in the logic now, with a unit test of the ΔΣ and the PI update. The bandwidth and
       deterministic-jitter rows come with the model.
   * - R9
     - The plan's benches came to more than 240 CPU-minutes, over the 30-minute aim on 8 cores.
     - Minor.
     - Budget each bench's CPU time per corner, with the whole transistor deck at 20 minutes.
     - CI prints each bench's CPU time and the total.
   * - R10
     - In tracking at Kp = 1/16 a run of 16 equal decisions is only 0.6 ps of time error, about
       1.5 σ of the DCO's budgeted term, so ordinary noise switches to the acquisition gear and
       band boost throws the phase by about 40 ps.
     - Breaks the jitter row in normal lock.
     - Set the tracking run threshold so that the threshold times the tracking step exceeds six
       times the rms time error, and start band boost only after a further run in the
       acquisition gear.
     - Logic-bench case false_switch: 100 000 noisy cycles in TRACK at every corner, counting
       gear switches.
   * - R11
     - With slip_div2 left off by its register, the XOR compares a static level with the ILFD,
       the checker sees no beat, and centring passes every code, slipped ones included. At
       97.5 MHz this leaves 0.5 % where 1.5 % is needed.
     - Blocks the locking-range row in that mode.
     - Force slip_div2 on from BAND to the end of CENTRE, apply its register on entry to the
       second ACQUIRE, and route later enable changes through ACQUIRE.
     - Logic-bench cases slip_enable (the register bit clear through a calibration, and written
       in TRACK) and monitor_mode.
   * - R12
     - A one-shot count at a forced band code runs while TRACK still acts, times out into band
       search, and counts a pulled ILFD whose trim code is still centred on the old band, reading
       about 4 % low.
     - Blocks the monitor row in that mode.
     - Add a MEASURE state that freezes the filter, the gears and the time-outs and takes the
       ILFD code from the forced band's map entry, then restores the kept codes and re-enters
       ACQUIRE.
     - Logic-bench case monitor_one_shot (one-shot counts at bands 0 and 63 with fine 0 and 127,
       every corner), the unit bench's MEASURE checks, and the one-shot half of row monitor in
       bench model (bands 0 and 63 at 97.5, 100 and 102.5 MHz).
   * - R13
     - The ILFD's injection capacitor (about 0.12 pF in series with the tail gate) loads tp alone,
       so the tank sides differ by about 5 %: unequal swings, a duty-cycle error at clk_out and
       an unequal clock pair into slip_div2.
     - Risks output duty cycle and slip_div2 drive.
     - A matched dummy on tn inside the ILFD cell (the same MIM into an equal gate load), and the
       band plan re-centred for the added capacitance.
     - Bench dco prints the tp/tn swing ratio and the duty cycle at outbuf's output with and
       without the dummy.
   * - R14
     - The transistor run starts in lock and stops after ten cycles, so no transistor run shows
       the loop's response and the model has nothing to agree with.
     - Blocks model agreement.
     - One transistor run from lock: ten cycles, then a reference phase step with the gear held
       in acquisition by its bring-up register, and the model on the same start.
     - Bench loop prints loop.step_err_pct at every corner (row model_agreement).
   * - R15
     - slip_comp decides once a reference cycle, so a beat near a multiple of the reference gives
       under one transition in 128 cycles, and a far slipped code can pass and drag the kept
       middle.
     - Risks the locking-range row.
     - Centring keeps the middle of the run of passing codes that holds the map's code; each
       sweep direction stops at its first failing code.
     - Logic-bench case isolated_pass (a far code beating at f_ref ± 0.2 MHz), and the planted
       fault that counts a pass beyond a failing code.
   * - R16
     - The constant-gm bias sets gm, not current: 62 µA slow and cold, 150 µA fast and hot at
       1.71 V, so the DCO swing and the ILFD's locking range fall at the cold crossing.
     - Risks the locking-range and slip rows at the crossings.
     - A tail current that holds over temperature, or an ILFD sized for the lowest swing.
     - Benches dco and ilfd at the two bias crossings (design note "ILFD and DCO swing at the
       bias crossings"), and benches loop, prescaler, div8 and checker at four crossings, outside
       CI (`make crossings`; design notes "Loop and prescaler at the four crossings" and "Slip
       checker at the crossings"). The ILFD's least locking side was 3.07 % slow and cold.
   * - R17
     - The decision registered on the falling edge leaves under 2.9 ns at 102.5 MHz for two
       add-and-saturate stages and the ΔΣ: −14.6 ns of slack at the slow corner.
     - Blocks the flow's setup row.
     - Both next states (early and late) computed from registered state during the cycle before,
       so the decision drives only a 2:1 select into the falling-edge registers.
     - `make -C rtl timing` (Yosys for sky130hd, OpenSTA at the slow Liberty with a 5 % derate);
       the slack is in the design note on the decision path's timing. Then the flow's setup row
       (bench flow, the routed logic at the slow and fast corners).
   * - R18
     - A monitor mode other than slip watch turned off the checker that centring needs, so
       every code passed and the kept code sat near mid-range.
     - Blocks the locking-range row in that mode.
     - slip_div2, slip_xor, slip_comp and the counter are on from BIAS to the end of CENTRE
       whatever the mode; the mode register takes effect on entry to the second ACQUIRE.
     - Logic-bench case monitor_mode (a calibration at 97.5 MHz started in each of modes 0 to
       3, checker on from BAND to the end of CENTRE, the same kept code in every mode) and case
       monitor_slip (slip flag in modes 0 and 3 only).
   * - R19
     - A step run in the tracking gear and a slip bench with three never-flag windows would take
       17 to 45 CPU-minutes a corner.
     - Risks CI time.
     - One transistor run from lock with the step in the acquisition gear; the slip bench stops
       at the flag or 3.5 µs, and the never-flag cases at the locking edges run outside CI.
     - .ci/run's table of CPU time per bench and corner, bench slip included.
   * - R20
     - With the DCO 6.4 % below the target at every band, the detector's beat lasts about 16
       reference cycles, so its runs of equal decisions stay at 8 or below and the lock test (no
       run over 8 in 256 cycles) passes: the logic entered TRACK with lock at band 63 instead of
       FAIL.
     - Blocks the FAIL sequence of architecture section 4; a wrong frequency reads as lock.
     - A band search whose chosen band still misses the target by more than 1/32 (3.1 %, 128
       counts of the 4096 target) is a failed try, before ACQUIRE; three are FAIL. Below 6 % the
       run test sees the beat.
     - Logic-bench case calibration_fail (every band 5 % off, each way, every corner) and the RTL
       unit test's out-of-reach search.
