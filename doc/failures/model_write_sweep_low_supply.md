# Write-flip sweep lost the held state below 1 V

## Symptom
While the model's supply grid for vmin was being chosen at tt, the write
session failed at 0.8 V ("no flip with WWL up to 0.200 V") and at 0.6 V ("Q
fell below QB and recovered"). The coarse DC sweep at 0.8 V read Q = QB =
0.417 V at several WWL levels between 0 and 0.24 V and the held state
between them.

## Cause
At 0.8 V the cell's loop gain near its metastable point is low, and each DC
point of the sweep starts from the previous solution. A few points converged
to the metastable point instead of the held state that the nodeset gives
the first point. The flip extraction then read a spurious early crossing.

## Fix
The grid of supplies for vmin starts at 1.0 V, where every sweep at tt holds
its state until the write flips it. The write margin at code 0 already fails
the model's criterion there (27.7 mV mean, 33.0 mV sigma), so vmin lies
inside the grid and no sweep below 1 V is needed. A run that does meet such
a sweep fails rather than giving a figure.
