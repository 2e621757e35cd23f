# Loop bench: settling run locks with the divided edge 46 ps late

In the settling run at tt the loop held the divided clock's edge 46 ps after the reference's edge,
both taken at vdd/2 on the detector's inputs, and the detector said "early" for every smaller
lag. This is the detector's static offset (about -50 ps at tt in its own bench, see "Phase
detector: offset from the clock buffer"). It moves only the lock phase, not the frequency error.
The transistor run's deliberate 25 ps lead is set at the detector's inputs, so its first decision
sits about 70 ps from the detector's own threshold and its sign is never in doubt.
