# Loop bench: DCO off after the divider release in the transistor run

The transistor run stopped with "divided clock never fell". The bench's own logic wrapper held
each code and enable at its preset in a latch until the divider's release, then passed the core's
outputs; the core had meanwhile changed to send codes XOR the preset and enables inverted, so the
latches opened onto an inverted DCO enable and the DCO stopped. The bench's wrapper was dropped:
both runs now use the logic's own wrapper, which decodes the outputs itself, so a change of the
core's output coding cannot go out of step with the bench again.
