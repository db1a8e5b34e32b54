# Replica trip sweeps fell back on gmin stepping

## Symptom
The model bench's first replica session swept the aged replica cell's WWL
by DC for the nominal trip and for each of the twelve moved-device runs
(1 mV steps over 140 mV about the trip). At ff and fs ngspice printed
"Dynamic gmin stepping failed" in four of the moved sweeps, then recovered
with true gmin stepping, and the bench stopped on the warning as it must.

## Cause
With both bitlines held high, a replica cell that has flipped sits near a
single state with both nodes at mid-supply (1.09 and 1.03 V at ff, WWL
1.78 V). Each DC point past the flip starts from that poorly conditioned
solution, and at ff and fs some needed gmin stepping to converge.

## Fix
The moved-device runs are 400 ns WWL ramps through the trip, as the write
session's are. A ramp lags the DC fold by about the same amount in every
run (2.7 to 19.9 mV over the corners), so the sensitivities, which are
differences, hold, and the nominal trip still comes from the DC sweeps. The
sweeps and ramps of all five corners now run without a warning.
