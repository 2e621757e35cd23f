# Bias: unit current against temperature

The constant-gm core sets gm, not current, so the unit current follows the carrier mobility and
the resistor: 75.8, 99.8 and 130.6 uA at -40, 27 and 125 C (tt, schematic). The signed-off
corners pair hot with high resistance and cold with low resistance, which cancels most of it
(104.1 uA at ss, 97.5 uA at ff), but the crossings do not: 61.7 uA slow and cold, 149.5 uA fast
and hot at 1.71 V, where the bias draws 0.31 mA. An n+ diffusion resistor (0.14 %/K against
0.05 %/K for the high-resistance poly) in the same core narrowed the range to 75.3 to 113.2 uA
over those cases. The block keeps res_high_po, and each block must hold its rows at the crossings
with these unit currents.
