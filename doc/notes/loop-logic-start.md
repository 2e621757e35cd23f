# Loop bench: logic enables low at the start of the whole-loop run

The whole loop from preset codes lost its DCO within 5 ns of the start. d_cosim drives every
output at 0 until its first time step, so the operating point was solved with the bias, the DCO
and the divider disabled and the codes at 0, and the bias then needs about 2 us to start. The
logic's wrapper now sends each code as its XOR with the preset and each enable inverted, and
decodes them with XSPICE gates, so codes and enables are valid at the operating point. The bench
uses that wrapper unchanged; the divider stays in reset until the logic releases it after four
reference edges, and the bench places the 100 MHz reference after the divided clock's first edge.
