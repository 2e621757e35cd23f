# ILFD coil model: DC path through the substrate resistor

The first coil_ilfd put its end resistors (1.1 kohm at Q 11) straight from each end to vss. With
the tank at vdd this drew 1.6 mA a side of DC current through the centre tap, so the ILFD supply
read 5.3 mA for a 2.0 mA tail. A substrate loss path is coupled through oxide and carries no DC.
The fix places an oxide capacitance in series with the substrate resistor, sized to give the same
50 fF and loss at 1.6 GHz. The coil's Q at 1.6 GHz is 10.99, 9.99 and 11.99 at tt, ss and ff.
