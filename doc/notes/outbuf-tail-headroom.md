# Output buffer: tail in triode

The first buffer used a 10 um input pair with its gates biased at 1.1 V, and the bench drew
1.87 mA instead of 2.5 mA with 0.68 V pp differential (tt, schematic). Steering the whole tail
current through the narrow pair took about 0.95 V of gate-source voltage, which left the 25-unit
tail at 0.16 V, deep in triode. The pair is now 20 um wide and the gates sit at 1.3 V, so the tail
keeps 0.33 V at its lowest and the buffer draws 2.36 mA. The tail still runs 5 % under its unit
current because the unit is defined at 0.9 V of drain voltage.
