# DCO: fixed capacitance made the frequency follow the amplitude

The fixed tank capacitance was first all NMOS with the gate at vdd and the channel on the tank.
Those devices leave inversion at the top of the swing, so a 20 % change of tail current moved
the frequency 1.2 %, and the fast corner lost 8 % of its band span. A second set of NMOS devices
with the gate on the tank gains capacitance where the first loses it. With 109 um of the first
and 40 um of the second a side, a 10 % change of tail current moves the frequency 0.08 % at most.
MIM for the fixed part was rejected because its corner spread (+14 %, -12 %) moves the whole band.
Both were later cut by 2.7 % at the same ratio, to 106.3 and 38.9 um, when the ILFD's injection
dummy added 0.12 pF to tn (design note "DCO: ILFD injection loaded one tank side").
