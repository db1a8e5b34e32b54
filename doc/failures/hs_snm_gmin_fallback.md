# hs_snm sample rejected after a gmin fallback

## Symptom
In the drift run, sample 8 of the first draw at sf 1.7 V 55 C failed at both
codes that were forced there (3 and 4). The bench stopped with "ngspice failed
(0): Warning: Dynamic gmin stepping failed", and signoff sim reported 1 of 40
runs failed.

## Cause
For that mismatch draw the operating point of every transient in the session
fell back from dynamic to true gmin stepping. True gmin stepping completed each
time and the butterfly files were written, but the bench treats the dynamic
gmin warning as an ngspice error, so the sample gave no figure. The session
took 50 s of CPU against about 4 s for its neighbours.

## Fix
None in the bench yet. `tools/drift.py` draws such a run once more with seed 2
and marks the figure as coming from the second draw. Whether a true-gmin
operating point of this deck can be trusted is still open, and so is the
bench's handling of the warning.
