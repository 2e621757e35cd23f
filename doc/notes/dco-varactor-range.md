# DCO: fine tuning nonlinear with the gate on vtune

With the varactor gates on vtune and the channels on the tank, the frequency did not move
until vtune passed 0.4 V and the slope still varied 4 to 1 up to vdd, so a full-supply DAC gave
a largest step 1.7 times the mean (246 kHz). Turning the devices round, gate on the tank and
channel on vtune, gives a slope flat within 6 % from 0 to 0.5 V at every corner. The DAC now has
a shunt resistor that scales its output to 0.28 vdd, and a higher code still raises the frequency.
