# Loop bench: reference edge not placeable after the first divided edge

The transistor run is to start with the divided clock 25 ps early. The first divided edge's time
is known only once it has passed, and the reference reaches the detector about 120 ps after its
source ramp starts (half the 100 ps ramp plus the kit inverter pair), so a reference edge 25 ps
after that divided edge would have had to start in the past. The bench now stops at the first
divided edge, measures the DCO's frequency over the preceding 4 ns and places the reference
25 ps after the second divided edge, 32 DCO cycles later. The error of the placement is under a
picosecond; the measured phase error of the first decision is printed.
