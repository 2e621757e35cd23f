# slip_div2: first sizing did not divide

The first slip_div2 biased its clock gates at 1.0 V and used 2 um clock, data and latch devices.
At 0.5 mA a latch the clock pair needed 0.9 V of gate drive, so the tail sat at 0.11 V in triode,
and the 2 um data pairs ran at 250 uA/um and could not be switched by a 0.4 V swing. The outputs
showed no division (1.1 nV of swing at 3.2 GHz, schematic, bench slip_div2, tt).
The clock gates now sit at 1.25 V behind 50 fF MIM couplers, the clock devices are 3 um and the
data and latch pairs 8 um, which divides from 0.3 V a side at every corner.
