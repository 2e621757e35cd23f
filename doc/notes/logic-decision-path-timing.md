# Logic: decision path timing at the slow corner

## 1. Check

Design review R17 asks that the detector's decision only drive a 2:1 select into the loop's
falling-edge registers. tubil_ctrl computes the next loop state twice from registered state, once
for each decision (two instances of tubil_loop_step with early tied to 1 and 0), and
tubil_decision_select picks one with early. `make -C rtl timing` runs the check with the scripts
in rtl/timing/:

- Yosys: `read_slang SOURCES --top tubil_ctrl --keep-hierarchy`, tubil_decision_select marked
  keep_hierarchy, `synth -top tubil_ctrl -flatten`, `dfflibmap` and `abc` with
  sky130_fd_sc_hd__ss_100C_1v60.lib, no resizing and no buffering;
- OpenSTA at the same Liberty: reference clock 102.5 MHz (9.756 ns), early an input 2 ns after the
  rising edge, derate 1.05 late and 0.95 early, the divided clock asynchronous to the reference.

## 2. Results

The table below gives the figures of one run of `make -C rtl timing` on the committed RTL.

| Figure | Value |
|---|---|
| Cells (sky130_fd_sc_hd, whole hierarchy) | 3164 |
| Cell area | 27 991 um2, 41 % of it flip-flops |
| Decision path slack, early from an ideal source | +1.804 ns |
| Decision path slack, early driven by one sky130_fd_sc_hd__buf_8 | +1.013 ns |
| Decision path | early, one mux2_1 (0.68 ns), dfrtn_1 setup 0.40 ns, against the falling edge at 4.878 ns |
| Load on early | 0.29 pF: the select inputs of 91 mux2_1 cells |
| Worst setup slack of the whole logic | -10.939 ns (a full-cycle path, section 3) |
| Worst hold slack | +0.558 ns |

The first synthesis let ABC fold the select into the loop's logic; that failure and its fix are
in the note "Logic: decision select folded into the filter".

## 3. Open: the next-state logic misses a full cycle

The decision path now meets with margin, but the next-state logic in front of the select does
not fit in the cycle that R17 gives it. The worst path runs from a falling-edge loop register
through the run length and lock test, the gain selection, the integrator and proportional adds
(17 bits with two guard bits, ripple carry), their saturation and the delta-sigma add to the
select: about 20.6 ns of unsized cells against 9.756 ns. Synthesised alone with ideal inputs,
tubil_loop_step takes 13.7 ns to the fine code bits, 12.4 ns to the delta-sigma residue and
11.4 ns to the boosted band code; the rest of the 20.6 ns is the start register, the heavier
loads and the unbuffered fan-out of the gear-selection nets (one nor4_1 takes 2.0 ns).

This is not fixed here. The candidates for the next step are a carry-select form of the
delta-sigma (the code and the code plus one formed beside the value's add), the lock and
gear-selection flags registered one decision early, and the flow's sizing and buffering, which
this check leaves out. The flow's setup row will judge the result.
