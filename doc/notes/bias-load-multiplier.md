# Bias testbench: kit device multiplier ignored

The first bias testbench loaded vbn and vbp with 39 and 69 extra unit devices written as one kit
device with mult=39 and mult=69, and the measured supply current of the loads was that of one unit.
The kit's FET subcircuits take mult only into their mismatch terms and never scale the device, so
each such instance is a single device. The loads are now one device each with w=195 nf=39 and
w=690 nf=69, which gives the full gate capacitance. Every block should size tails and mirrors with
nf and width, or with repeated instances, never with mult.
