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
review of the plan later added R10 to R12. The plan now carries every fix below, and no limit was
eased.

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
     - Gear switching is in the logic now, and the transistor loop starts with a preset phase
       error (bench loop). The model and logic-bench cases at ±5 ns come with the sequencer.
   * - R2
     - A quarter-cycle reference step (2.56 ns at 97.5 MHz) takes 5.8 to 6.7 µs to slew with the
       fine headroom left at the worst kept code.
     - Blocks relock.
     - Band boost of up to ±2 codes while the detector's run lasts, a fine range of at least two
       band steps, relock timed to ±10 ps held for 1 µs, and a 128-cycle lock test after relock.
     - Not built yet. Model relock cases of both signs at 97.5 and 102.5 MHz come with the model
       and the sequencer. The fine range is printed by bench dco.
   * - R3
     - Binary search returns a band up to one step from its mid code, and one count in 512 is
       about a band step, so 30 % of targets were out of fine reach.
     - Blocks cold start.
     - Count the TSPC state with the divider cycles, keep the nearer neighbour with a seventh
       probe, and hop the band when the fine code comes within 1/8 of a rail.
     - Not built yet. The TSPC state outputs exist in the divider. Model cases at 0.6, 0.9 and
       1.1 steps come with the sequencer.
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
     - Not built yet. The extracted ILFD bench with centring at 3.12, 3.20 and 3.28 GHz, and a
       model case with an even count of passing codes.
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
     - Bench dco prints the enable's frequency shift. The logic-bench case that writes the
       enable in TRACK comes with the register block.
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
     - The threshold is set by that rule in the logic now. The long noisy model run that counts
       false switches comes with the model.
   * - R11
     - With slip_div2 left off by its register, the XOR compares a static level with the ILFD,
       the checker sees no beat, and centring passes every code, slipped ones included. At
       97.5 MHz this leaves 0.5 % where 1.5 % is needed.
     - Blocks the locking-range row in that mode.
     - Force slip_div2 on from BAND to the end of CENTRE, apply its register on entry to the
       second ACQUIRE, and route later enable changes through ACQUIRE.
     - Not built yet. A logic-bench case with the register bit clear comes with the sequencer.
   * - R12
     - A one-shot count at a forced band code runs while TRACK still acts, times out into band
       search, and counts a pulled ILFD whose trim code is still centred on the old band, reading
       about 4 % low.
     - Blocks the monitor row in that mode.
     - Add a MEASURE state that freezes the filter, the gears and the time-outs and takes the
       ILFD code from the forced band's map entry, then restores the kept codes and re-enters
       ACQUIRE.
     - Not built yet. A model case of a forced-code count comes with the monitor modes.
