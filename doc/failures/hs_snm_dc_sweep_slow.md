# Butterfly by DC sweep too slow for 200 samples

## Symptom
One hs_snm sample took 8 to 21 s of CPU against a budget of 3 s.

## Cause
Each point of a DC sweep of the forced storage node needed about 18 Newton
iterations with the kit's models in ngspice's hsa mode, and the first version
also carried 15 idle core cells and swept every code.

## Fix
The code is picked inside the ngspice session, so the butterfly is taken once.
Its curves come from 200 ns ramps on the forced node in a transient, which
agree with the DC sweep within 3 mV. The idle cells were dropped, since a DC
level does not depend on gate load. A sample now takes 2.3 to 2.9 s.
