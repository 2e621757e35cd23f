# Loop bench: preset probes biased by the DCO's start-up drift

Two preset searches at tt chose bands 41 and 39, and neighbouring fine codes measured out of
order. After the start kick the DCO's frequency falls by about 2000 ppm in the first 30 ns and
then rises by about 750 ppm up to 200 ns, as the ILFD's injection bias (about 60 kOhm into
0.5 pF) and the bias block's outputs settle under the oscillation. Probes taken early or far
apart in time were therefore off by up to a band step. The first probe window now waits 30 ns,
and the fit codes are measured afresh at the chosen band in the order 0, 127, 64, 32, 96, so the
slow drift does not tilt the fitted law. At ss the chosen code still measured 106 ppm (2.4 LSB)
high and the fit's worst misfit was 640 kHz. The drift itself is the circuit's; the loop tracks it.
