# ILFD bench: extracted fingers

The first run of bench ilfd on the extracted ILFD (tt) had not finished after 15 minutes and
was stopped by signoff; its DCO run alone took 298 CPU-seconds against 73 on the schematic. Magic
lists every finger as a device of its own: that extraction had 318 device lines (298 of them
MOS) against the schematic's 47, with 200 fingers of 9.77 um in the fixed capacitors alone, and a
50 ns transient of the ILFD, div2_cml and bias took 33.7 s against 5.9 s on the schematic (5.7
times).

The bench now merges the ILFD's parallel fingers before it simulates: lines with the same four
nets, model, w, l and other keys become one device with w, ad, as, pd and ps summed and nf the
count of fingers, as the schematic draws them; every capacitor and resistor of the extraction
stays. A finger line with m or mult, or a value it cannot read, fails the bench. The run prints
ilfd_devices and ilfd_devices_merged, the MOS lines before and after: 298 to 34 for that
extraction, 198 to 34 for the redrawn cell of the runs in design note "ILFD bench: results". On
the same deck at tt, trim code 8 driven 0.61 V peak at 3.25 GHz, the output's mean frequency error
against half the drive was -2.423674 % merged and -2.423597 % as extracted.

The loop, model and slip benches simulate the same extracted netlist finger by finger. signoff
takes a project's own extracted netlist (`extracted = "path"`) that matches the schematic and
holds at least half of Magic's capacitance; a merged netlist of that kind would let every bench
gain the same factor.
