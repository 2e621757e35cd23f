# Checker bench: divider start state after a reset

The checker bench sets the ILFD stand-in's phase from a first short run that finds the divider's
output phase. After each reset the divider started from its balanced operating point and fell
either way, so runs meant for 0 and 90 degrees came out 180 degrees apart (schematic, bench checker,
tt). The bench now starts every run from one divider state with .ic on the master and slave
outputs, and prints the phase that each run actually had.
