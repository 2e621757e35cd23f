# Phase detector: hysteresis from the SR latch

With the NAND SR latch wired straight to the StrongARM outputs, the flip point moved by 1.5 ps
with the previous decision (tt, schematic). A NAND input's capacitance depends on the latch's
stored state, so set_n and reset_n carried unequal loads. Each StrongARM output now drives one
inverter of equal size, and a NOR latch follows. The two bisections, started from opposite
decisions, now agree within 0.01 ps, which is the search's resolution.
