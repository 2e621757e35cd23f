# Logic: decision select folded into the filter

The first synthesis of the two-candidate loop (rtl/timing, ss_100C_1v60, 102.5 MHz) gave a
decision path slack of -0.304 ns: early passed through a nor3_1 and five more gates before the
falling-edge register. Yosys' read_slang flattens the design while it reads it, so ABC saw the
2:1 select and the two next-state cones as one logic cloud and merged the select into it; the
nor3_1 alone drove 40 fF with a 1.9 ns slope. Moving the select into its own module,
tubil_decision_select, gave -0.060 ns while read_slang still flattened it. The timing script now
reads the sources with `--keep-hierarchy` and marks that module keep_hierarchy before
`synth -flatten`. Early then meets one mux2_1 a bit, and the slack is
+1.804 ns.
