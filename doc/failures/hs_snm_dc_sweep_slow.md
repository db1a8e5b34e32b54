# Butterfly by DC sweep too slow for 200 samples

## Symptom
One hs_snm sample took 8 to 21 s of CPU against a budget of 3 s.

## Cause
Each point of a DC sweep of the forced storage node needed about 18 Newton
iterations with the kit's models in ngspice's hsa mode, which solves every DC
point from a cold start rather than from the point before, and the first
version also carried 15 idle core cells and swept every code.

## Fix
The code is picked inside the ngspice session, so the butterfly is taken once.
Its curves came from 200 ns ramps on the forced node in a transient, which
agreed with the DC sweep within 3 mV at the corner where they were compared,
but read up to 28 mV high at ss, where the cell is slow (see the note on
butterfly ramp lag; the butterfly is now a 1 ms ramp). The idle cells were
dropped, since a DC level does not depend on gate load. A sample took 2.3 to
2.9 s.
