# slip_comp: set-reset latch loading the decision nodes

The first slip_comp drove a NAND set-reset latch straight from the StrongARM's latch nodes. A NAND
input loads its driver by an amount that depends on the state the latch holds, so the last
decision loaded the two decision nodes unequally. With the resistive hysteresis in place this
added about 12 mV, for 24.2 mV in all instead of 12.7 mV (schematic, comparator ramp probe, tt,
25 ps step), and that share followed the logic devices rather than a resistor ratio.
An inverter now buffers each latch node into a NOR set-reset latch. Both inverters are reset to the
same state before every decision, so their load carries no memory of the last one.
