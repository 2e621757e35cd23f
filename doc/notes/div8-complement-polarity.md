# Divider: divb had the same polarity as div

The first divb path had three inversions like the div path, plus the delay-matching pass gate,
so divb equalled div, and the skew measurement between div rising and divb falling read 5 ns
(tt, schematic). The divb path is now one inverter, the always-on pass gate and the output
inverter, which makes it the complement with 1.4 ps of skew against div at tt. The bench
measures that skew every run, so a repeat is caught.
