# slip_filter: corner close to 80 MHz at ff

With 1.04 pF a side the filter corner measured 43.2, 58.4 and 79.6 MHz at ss, tt and ff (schematic,
bench checker), leaving 0.5 % of margin at ff. The kit's res_high_po and MIM corners and the
resistor's temperature coefficient spread the RC product by a factor of 1.85 between ss (hot) and
ff (cold), against the factor of 2 that 40 to 80 MHz allows, so the tt corner must sit at the
window's geometric middle (56.6 MHz). The shunt is now 3.7 % larger (1.08 pF a side), which puts
the corners at 41.6, 56.2 and 76.7 MHz, about 4 % inside each end. No larger margin exists with
these two devices.
