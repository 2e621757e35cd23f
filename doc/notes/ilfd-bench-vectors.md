# ILFD bench: results lost between transients

The first ilfd bench stopped with "no such vector" after its first transient and set every trim
code from an undefined supply value. In ngspice a vector made with `let` lives in the current plot,
and each tran makes a new plot, so the operating point's supply reading and the free-running table
vanished. Every lasting vector is now made in the const plot before the first analysis and only
updated later, and the supply node is saved. Figure names with a digit followed by a scale letter
(3p12) were also read as numbers, so the target names are 3120, 3200 and 3280 (MHz).
