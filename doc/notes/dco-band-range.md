# DCO: band range short of the 3.00 to 3.40 GHz plan at ff

The plan asks for a band range from 3.00 GHz or lower to 3.40 GHz or higher at every corner.
At ff the MIM units are 19 % smaller and the fixed NMOS capacitance is larger, so the band span
shrinks from 407 MHz (tt) to 327 MHz, and the range is 3.04 to 3.37 GHz. A larger bank would
widen it, but the band step at ss then outgrows half the fine range, and a larger varactor would
push the fine step at the top band past 190 kHz. The range is centred for equal margin on the
specification's 3.12 and 3.28 GHz at ff (80 and 88 MHz); the plan's 4 % margin is not met.
