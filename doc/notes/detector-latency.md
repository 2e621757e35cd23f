# Detector: decision latency, bbpd bench against the model's characterisation

## 1. Failure

The model's characterisation gave the phase detector a decision latency of 1.17 ns at tt and
2.52 ns at ss, where the bbpd bench gave 0.83 and 1.30 ns, although the two offsets agreed within
2.2 ps (design note "Block characterisation for the loop model", section 8). The plan budgets the
decision at 2 ns for an input 1 ps or more from the flip point, so the model's figure missed it
at ss and the bench's did not.

## 2. Trace

Both benches were compared item by item. The table below lists each item, how each bench sets it,
and what a run showed.

| Item | bbpd bench | Characterisation | Finding |
|---|---|---|---|
| Latency | reference 50 % point to early at 90 % (rise) or 10 % (fall), 1 ps either side of the flip point, the slower; each from the opposite decision | the same | no difference |
| Input edges and source impedance | PWL, 50 ps edges, 200 Ohm | B source, 50 ps edges, 200 Ohm | the B source's corners are no breakpoints; at a 5 ps step that is estimated to move the edge by under 0.1 ps, and section 3's runs agree within 0.03 ns |
| Load | 10 fF on early | 10 fF on early | no difference |
| Time step | 2 ps at most | 5 ps at most | the characterisation gave 1.166 ns at 5 ps and 1.163 ns at 2 ps (tt), as recorded beside its step in the source |
| Flip point | two bisections, each from a fixed opposite decision, early read at the end of an 8 ns run: 2 ns after the test edge, with a 4 ns reference period | one bisection, early read 4.9 ns after the edge, 0.1 ns before the 100 MHz reference falls | the cause, below |

The characterisation's trials at ss show why the reading time matters. Each trial is timed from
the reference edge; the lead is the divided edge's lead over the flip point that the bisection
found (bench model at ss, schematic).

| Lead over the flip point, ps | −50 | −1 | +0.02 | +0.64 | +1 | +1.81 | +10 | +20.6 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| Decision | late | late | early | early | early | early | early | early |
| Output settled, ns | 0.68 | 0.79 | 4.85 | 3.18 | 2.52 | 1.55 | 0.68 | 0.62 |

A late decision settles in 0.8 ns however close it lies. At +0.02 ps the output first fell, at 0.81
ns, and rose again at 4.85 ns; at −0.02 ps it fell at 0.81 ns and had risen back to 0.77 V when it
was read. An early decision near the flip point first falls with the late side and recovers slowly:
at the reference edge the divided clock is still low, so the reset side of the StrongARM discharges
first, and when the divided edge arrives the reset side's input device turns off, which leaves that
side of the latch without a pull-down. Only the set side then pulls, and the latch resolves in
nanoseconds instead of regenerating.

The flip point is therefore the lead at which the early decision just completes before it is
read. The bbpd bench read it 2 ns after the edge and the characterisation 4.9 ns after, so the
bench's flip point lay 2.1 ps further toward early and its decision 1 ps beyond it was faster.
The bbpd bench was run at ss both ways (scratch copies of the deck, one run each, schematic); the
table below gives its flip points and the decision times at several distances from them.

| Reference period, read after the edge | Flip point, ps | 0.5 ps | 1 ps | 2 ps | 4 ps |
|---|---:|---:|---:|---:|---:|
| 4 ns, 2 ns (the bench as it was) | −93.41 | 1.58 | 1.30 | 1.03 | 0.81 |
| 10 ns, 4.5 ns | −95.51 | 3.25 | 2.35 | 1.39 | 0.92 |

The late decisions took 0.76 to 0.82 ns in both. Since the logic registers the decision on the
reference's falling edge, 4.88 ns after the rising edge at 102.5 MHz and 5 ns at 100 MHz, the
characterisation's reading is the one that matches the loop, and the bench's was wrong.

## 3. Fix

The bbpd bench now runs its trials at 100 MHz and reads each decision at 16.9 ns, 0.1 ns before
the reference falls, like the characterisation. Its figures and the characterisation's are
listed below (bench bbpd through a scratch configuration that includes signoff/tubil.toml, one
corner a run, schematic; characterisation from bench model, schematic).

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| Offset, bbpd bench, ps | −55.59 | −95.63 | −34.78 |
| Offset, characterisation (divided less reference, sign turned), ps | −55.54 | −95.56 | −34.74 |
| Decision, bbpd bench, ns | 1.163 | 2.536 | 0.675 |
| Decision, characterisation, ns | 1.17 | 2.52 | 0.65 |
| Hysteresis, bbpd bench, ps | 0 | 0.012 | 0.012 |

The two now agree within 0.07 ps and 0.03 ns. The decision at ss, 2.54 ns, misses the plan's
2 ns.

## 4. Attempts on the decision time

The attempts to bring the decision at ss under 2 ns are listed below, each judged by the bbpd
bench of section 3 at ss (schematic).

| Attempt | Change | Decision at ss, ns | Offset at ss, ps | Hysteresis, ps |
|---|---|---:|---:|---:|
| 1 | LVT input pair and latch, tail doubled (design note "Phase detector: slow decision at slow and cold"); the present cell | 2.54 | −95.63 | 0.012 |
| 2 | a 1 um nfet_01v8_lvt switch from x_set to x_reset, gate on the buffered clock | 0.80 | −87.48 | 0.00005 |
| 3 | the same switch at 4 um | 0.79 | −91.46 | 0 |

Attempt 1 was judged at the time by the bench's 2 ns reading (1.31 ns slow and cold, 1.45 ns
worst). In attempts 2 and 3 the switch joins the sources of the latch's NMOS pair while the clock
is high, so the side whose input has turned off still pulls down through the other input, and
the latch regenerates from both sides. Attempt 2 was also run at tt and ff; its figures against
the present cell's are listed below (bbpd bench of section 3, schematic).

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| Decision, present cell, ns | 1.163 | 2.536 | 0.675 |
| Decision, with the 1 um switch, ns | 0.551 | 0.795 | 0.403 |
| Offset, present cell, ps | −55.59 | −95.63 | −34.78 |
| Offset, with the 1 um switch, ps | −49.98 | −87.48 | −30.80 |
| Supply power, present cell, uW | 39.9 | 43.9 | 52.4 |
| Supply power, with the 1 um switch, uW | 41.6 | 46.2 | 45.0 |

The switch meets the 2 ns budget at every corner and moves the offset by 4.0 to 8.2 ps. The
offset, latency and metastability window feed the model's tables and so the model and loop rows.
Bench model was run at each corner with the switch in the cell (one run a corner, schematic, the
ILFD extracted); its detector figures and rows are listed below.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| detector_latency_ns | 0.551 | 0.794 | 0.403 |
| detector_offset_ps | 49.93 | 87.54 | 30.74 |
| detector_tau_ps, present cell 309 and 800 at tt and ss | 14.8 | 23.4 | 9.1 |
| cold_start, us (at most 100) | 88.4 | 83.0 | 87.4 |
| relock, us (at most 3) | 1.74 | 1.65 | 1.94 |
| jitter, ps (at most 2.5) | 0.195 | 0.196 | 0.189 |
| deterministic_jitter, ps (at most 4) | 1.12 | 1.09 | 1.05 |
| bandwidth, MHz (at most 10) | 7.14 | 5.56 | 6.84 |
| monitor, % (at most 0.05) | 0.0003 | 0.0008 | 0.0019 |

Every model row stays met. Bench loop was run at ss with the switch (schematic, the ILFD
extracted): the frequency error was 0.023 ppm (lock and lock_typical, at most 10), the return
after the 20 ps step took 16.63 cycles on transistors and 16.63 in the model (model_agreement
0.009 %, at most 20), and the analog supply took 20.9 mW; the power row has no figure, as before,
since the logic's power is not measured yet. Bench loop then ran at tt and ff with the switch in
the cell (`signoff sim signoff/tubil.toml loop --corner tt,ff -j 2`, schematic, the ILFD
extracted, with the logic's power): frequency error 0.151 and 0.129 ppm, model agreement 0.57 and
0.24 %, power 25.65 and 27.19 mW, every row met, and the model rows of the same runs as in the
table above (cold start 88.6 and 87.5 us, relock 1.74 and 1.95 us). The 1 um switch is therefore
in the committed cell (blocks/bbpd.spice), and the budget of 2 ns is met at every corner.
