# DCO: driver resistance bent the DAC at its MSB

The R-2R legs are driven by inverters of about 80 Ohm, which lengthen every 2R leg but not the
series R. The MSB step came out 21 % short of an LSB. Lengthening each series resistor by
0.13 um, half a driver's on resistance, and driving the termination through a matching on
NMOS brings the worst DNL to 0.03 LSB at tt, ss and ff.
