# ILFD current above budget when locked

With 20 tail units (2.0 mA at DC) the ILFD drew 2.68 mA when locked at 0.4 V peak injection at
tt. The injection swings the tail gate by about 0.24 V peak, so the tail conducts in pulses and its
mean current rises by a third or more. With 15 units the locked current was still 2.03 mA. The tail
now has 14 units; the locking range did not change (3.48 % half-width at 3.20 GHz, tt), because
the injected share of the tail current grows as its DC falls.
