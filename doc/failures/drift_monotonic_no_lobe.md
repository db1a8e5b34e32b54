# Drift record stopped at codes with no held lobe

## Symptom
With the static butterfly, `tools/drift.py` stopped after its nominal runs:
"SNM rises from code 6 (-17.4 mV) to code 7 (-16.8 mV) at 1.95 V, 85 C".

## Cause
At the top of the grid the half-selected cell loses its held lobe at codes 6
and 7, and the largest-square reader then returns a small negative number
whose size means nothing. The record's earlier run, with the 200 ns ramps,
had passed the check there.

## Fix
The check skips a pair whose higher code has no positive SNM, and still
fails where a lobe comes back at a higher code (`tests/test_drift.py`).
