# Pair sweep droops at large voltage

The first pair fit required I(on) − I(op) never to fall as V(op) − V(on) rises, and it rejected the
ILFD's own DC sweep at tt: the current peaks at 1.543 mA at 0.8 V and falls to 1.509 mA at 1.6 V,
because the conducting device's drain drops to 1.0 V under a 2.6 V gate and enters triode. The
droop is real, and the paper's f needs only to be odd with f'(0) > 0. The fit now requires only a
rise through 0 V, which still catches a swapped sign or column, and keeps the droop.
