# Replica legs left at the last disturb

## Symptom
With the replica search by halves, 40 hs_snm samples at tt with a 50 mV
shift kept every pick, but 37 of their SNMs moved, by up to 0.82 mV, against
the linear search of the same draws.

## Cause
A search by halves can end on the disturb above its pick, which flipped, so
the replica driver's legs were left at that code while the core's butterfly
ramps ran. The replica row is in the same deck, and its other level changes
the time steps that the ramps take, which moved the curves slightly. The
linear search always ended on the pick's own disturb.

## Fix
After the search the replica legs are set back to the pick's code, as the
joint-drift session's move already did. The same 40 samples at tt, sf and ff
and 20 joint-drift samples then gave every pick and SNM exactly as before.
