# ngspice aborted at the end of runs with the controller loaded

## Symptom
The first leakage bench, and later a short pattern run, aborted with a heap
error (`malloc_consolidate(): unaligned fastbin chunk detected`) after the
transient, and every measure was lost with the buffered output.

## Cause
The decks ended with `quit`. With a d_cosim instance loaded, ngspice frees one
of the model's strings twice while it shuts down. A deck that ends at `.endc`
without `quit` exits cleanly. `reset` fails the same way, and a second
transient in one session leaves the controller's outputs stale.

## Fix
Decks that load the controller end without `quit`, and each start of the
monitor bench is its own ngspice session. The leakage bench holds the
controller's outputs through the kit buffers that follow its bridges, since
d_cosim draws no supply current anyway, and adds the controller's leakage from
the kit's Liberty.
