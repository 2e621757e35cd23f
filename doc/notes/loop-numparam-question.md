# Loop bench: ngspice question hangs the pipe session

A settling deck with an unresolved parameter made ngspice in pipe mode print "Run Spice anyway?
y/n ?" without a newline and wait for an answer. The bench's next command was taken as the
answer, and the bench then waited for a reply that never came, with ngspice idle. The session
now reads ngspice's output by character and fails at once on such a question, naming the
command; a unit test feeds it a deck with an undefined parameter.
