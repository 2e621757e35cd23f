# ILFD current above budget when locked

With 20 tail units (2.0 mA at DC) the ILFD drew 2.68 mA when locked at the DCO's swing at tt. The
injection puts about 0.24 V peak on the tail gate, so the tail conducts in pulses and its mean
current rises by about a third. With 15 units the locked current was still 2.03 mA. The tail now
has 14 units: the locked current is 1.9 mA at tt, and the locking range is unchanged (3.48 % half
width at 3.20 GHz, tt) because the injected share of the tail current grows as its DC falls.
