# ngspice aborted when the controller's inputs never moved

## Symptom
The first leakage bench, with the clock stopped and the controller under
d_cosim, aborted at the start of the transient with a heap error
(`malloc_consolidate(): unaligned fastbin chunk detected`), both after a full
operating point and with `uic`.

## Cause
Not found inside the project's files. The same deck ran with a clock on the
controller's input, and the controller's own demonstration deck runs with a
stopped clock, so the fault lies in the d_cosim code model or its shim with
this circuit. It was not traced further.

## Fix
The leakage bench holds the controller's outputs through the same kit buffers
that follow its bridges and adds the controller's leakage from the kit's
Liberty, which d_cosim could not give anyway.
