# DCO: lowest frequency above 3.12 GHz slow with low passives

At the slow_passives_low crossing (ss, 125 C, 1.71 V, resistors and capacitors low) bench dco gave
a range of 3.125 to 3.467 GHz (schematic, `signoff sim` of benches/crossings/crossings.toml on
commit d3ac198, no mismatch samples), so row dco_low (at most 3.12 GHz) is missed by 4.9 MHz. The
MIM and fixed capacitors at their low extreme lift the whole band plan. Bench loop's model rows
there follow: the cold start at 97.5 MHz ends in FAIL at band 0 (205 us, a lower bound) and two
relock cases at 97.5 MHz take 7.8 and 8.4 us.

No fix is committed: more fixed capacitance or a wider bank moves the band plan at every corner,
beside the band range already open. The case is listed in signoff/pending under crossings.
