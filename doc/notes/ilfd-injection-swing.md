# ILFD current at the DCO's measured swing

The ILFD was sized for the planned 0.8 V differential DCO swing, but the dco testbench gives 1.19,
1.10 and 1.22 V at tt, ss and ff. Driven at 0.595 V peak on tp, the ILFD drew 2.49 mA at tt
against its 2.0 mA line, because the larger tail-gate swing lengthens the tail's conduction pulses.
The injection capacitor was cut from 0.52 to 0.23 pF, so the ss swing puts the same drive on the
tail gate as the planned swing did. At the measured swings the ILFD draws 2.0 mA at tt, the
locking range at ss is unchanged, and the load on tp falls from 0.16 to about 0.12 pF.
