# DCO: band range short of the planned 3.00 to 3.40 GHz

TUBIL architecture, section 2, asks for a band range from 3.00 GHz or lower to 3.40 GHz or
higher at every corner. At ff the MIM units are 19 % smaller and the fixed NMOS capacitance is
larger, so the band span shrinks from 370 MHz (tt) to 296 MHz, and the range is 3.05 to 3.35 GHz.
A larger bank would widen it, but the band step at ss then outgrows half the fine range, and
larger varactors push the fine step in the top band at ff past 190 kHz. The range is centred for
equal margin on the specification's 3.12 and 3.28 GHz at ff (66 and 69 MHz). The 4 % margin of
section 2 is not met, and no corner reaches 3.40 GHz (tt 3.359, ss 3.373, ff 3.349).
