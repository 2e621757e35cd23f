# DCO bench: run time

The first full bench took 400 CPU-seconds a corner. `reset` after `alterparam` re-expands the
kit's models, about 2 s a run, so the bench changes codes with `alter` on its sources instead.
Eight-period windows were longer than the band edges need, so the short runs time 3 periods
from the first crossing after the kick, which reads within 5 MHz of a settled run. A resistor
model with a voltage-dependent body (sky130_fd_pr__res_xhigh_po) cost 5 s a run in the bank and
was replaced; outbuf still uses four of them, which adds about 20 % to every run. Each operating
point takes about 280 iterations of gmin stepping. The bench now takes 130 (tt), 123 (ss)
and 162 (ff) CPU-seconds.
