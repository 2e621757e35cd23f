# ILFD trim law lost on the extracted cell

The first extraction of the drawn ILFD put 204 fF of wiring on op (203 fF on on) against the
schematic's 20 fF estimate, and 22 to 86 fF on the trim nodes against 2 fF. At tt the
free-running input frequency fell from 3.006 to 3.378 GHz on the schematic to 2.957 to 3.293 GHz,
so the top of the 3.04 to 3.36 GHz plan was lost. A smaller fixed capacitor alone restored the top
but left ff at 3.058 to 3.377 GHz, because the trim nodes' own wiring raises each off branch's
capacitance and narrows the range. Larger plates restored the range, but the largest step at ss
rose to 1.089 %: 5 to 7 fF between neighbouring trim tracks in the channel made each bit's step
depend on the others' states. The trim tracks now have vss shield tracks between them (2.2 fF
between any two trim nodes of a side), the fixed capacitor is w 922.5 and the plates are 2.2 to
4.2 % larger in side, sized to the schematic's weights at ss. Results and the steps are in the
layout note (doc/notes/ilfd-layout.md, section 5).
