# Held lobe split at the diagonal

## Symptom
With the 0-side bitline held low under full WWL (the two-phase write's
second phase) the held lobe read 682 mV for a cell holding 1 and 997 mV for
the mirrored cell holding 0 at the same line level, sf 1.95 V 85 C, and the
other lobe read about -680 mV.

## Cause
`butterfly.lobes` parts the two lobes at the diagonal, which holds for
equal bitlines. A low line on one side caps that node, so the cell can only
hold one value, and its one lobe reaches across the diagonal. The split cut
it at a point set by the curves' shape, not by any crossing.

## Fix
The tpw bench uses `butterfly.bounded_lobes`, which bounds each lobe by the
curves' own crossings: the held lobe runs from its stable point to the
metastable crossing, or across the whole plot where the other state does
not exist. Where the two curves part again beyond a stable point, as when
full WWL lifts both nodes, that tail is not counted. Both mirrored cells
then read the same held lobe within the mismatch of their devices.
