# slip_comp: steered-pair hysteresis did not hold across corners

The first hysteresis was a pair of one-finger devices beside the sixteen-finger input pair, with
gates on a resistor divider that the held decision steered by +-0.1 V, for +-6.25 mV by the finger
ratio. It measured 5.7, 12.2 and 18.7 mV at ss, tt and ff (schematic, comparator ramp probe at a
1.59 V input common mode, 25 ps step). A StrongARM starts its evaluation in weak inversion, where
the pair's share of current depends exponentially on its gate level, and the divider's common mode
(0.88 vdd) did not track the input common mode to within a few mV.
The held decision now feeds back into the inputs through 778 kOhm of res_high_po, against the
2.7 kOhm of the same resistor behind each input (XOR load and filter arm). The trip point moves by
+-vdd*2.7k/778k, a resistor ratio: 11.7, 12.2 and 12.7 mV at ss, tt and ff in bench checker.
