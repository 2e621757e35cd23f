# DCO: band code sense inverted in the first draft

The first bank closed a switch for a bit at 1, which adds capacitance, so band 63 ran at
3.30 GHz and band 0 at 3.75 GHz. The specification wants a higher code to raise the frequency.
The switch gate now takes the inverted bit, and the bias resistors take the bit itself, so an
open switch's ends sit at vdd and a closed one's at vss.
