# slip_div2: ILFD lock range close to quadrature at the XOR

With the slave latch driving the XOR directly, the real ILFD (tt, 0.4 V injection at 3.2 GHz)
locked from trim code 4 to 12 with the ILFD lagging slip_div2's output by 256 to 174 degrees, so
the lower locking edge came within a few degrees of quadrature (270 degrees), where the filtered
XOR level sits on the comparator's threshold. The divider's output lagged its clocking tank
crossing by only 37 ps (schematic, probe of ILFD, slip_div2 and slip_xor, tt).
A CML buffer of 0.4 mA with 1 kOhm loads and 70 fF MIM caps now follows the slave latch and adds
54 ps. The lock range then spans 225 to 143 degrees, with the middle code at 183 degrees and a
filtered level of -174 to -271 mV across the whole range.
