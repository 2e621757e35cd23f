# DCO: mult= does not scale the MIM capacitor

A first bank draft sized its units with `mult=` on sky130_fd_pr__cap_mim_m3_1. An AC check
showed that `w=10 l=10 mult=4` gives the same 206 fF as `mult=1`: the kit's subcircuit uses
`mult` only in its mismatch term, and so does sky130_fd_pr__res_high_po. The bank now repeats
each unit capacitor as its own instance, which also draws independent mismatch for every unit.
