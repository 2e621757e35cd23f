# DCO: bias resistors broke the binary ratio of the bank

With one 100 kOhm bias resistor on each end of every bit, the resistor's own 1.8 fF of parasitic
capacitance was the same for the 1-unit and the 32-unit bit. It raised the off capacitance of
the small bits relative to the large ones, and the step from band 31 to 32 was 9.3 MHz against
5.3 MHz for its neighbours. The resistor width now scales with the bit (0.35 um a unit, 60 kOhm
a unit), like the switch width, the capacitors and the wire loads, so every bit is an exact
multiple of the unit cell. An extra-high-resistance poly resistor per unit was tried first and
dropped: its voltage-dependent model slowed each run of the bench from 1 s to 6 s.
