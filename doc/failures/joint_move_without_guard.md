# Searched code fails after a joint rise of supply and temperature

## Symptom
At sf, each sample searched fresh at 1.4 V 55 C at its own pick and used at
1.5 V 85 C with a 50 mV shift leaves a half-select mean - 4 sigma of 30.4 mV
(mean 106.5 mV, sigma 19.0 mV, 200 samples, schematic, the bench with its
guard step set to 0). Code 6, the nominal pick at 1.4 V 0 C fresh, forced
with `SIGNOFF_FORCE_CODE=6`, leaves 31.0 mV at 1.45 V 30 C (mean 94.8 mV,
sigma 16.0 mV, 200 samples, schematic), inside the earlier re-search bounds
of 0.05 V and 30 C.

## Cause
The search stops at the highest code at which the replica holds, so the
core's margin at that code is small where the search ran. The window had
been read from the drift grid one axis at a time. The grid steps the supply
by 0.15 V, so no grid point lies inside a 0.1 V window, and a rise of supply
together with a rise of temperature was never run.

## Fix
The controller takes one guard step off the pick, floored at code 0
(GUARD_STEPS in the level controller and in the hs_snm bench). The drift
sweep now runs joint use points 0.05 V and 0.10 V up, each 30 C up, from
every grid point. Every one holds, and the worst, the same search at 1.4 V
55 C used at 1.5 V 85 C, has 49.8 mV over 200 samples (mean 125.3 mV, sigma
18.9 mV). That point is a CI row. The datasheet's re-search bounds become
0.10 V and 30 C.
