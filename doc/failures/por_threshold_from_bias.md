# Reset level set by a bias current spread over 0.3 V

## Symptom
The first reset compared a stack of two lvt nfets, gated by VDD, with a pull-up
mirrored from a nanoampere self-cascode bias. In DC sweeps its release level
ran from 1.10 V (sf, 85 C) to 1.43 V (fs, 0 C), and a 1 us ramp raised it by
another 0.1 to 0.2 V. An earlier version referenced to a threshold-difference
bias spread from 0.76 to 1.26 V.

## Cause
The stack's voltage at a few hundred nanoamperes falls by about 1.2 mV/K, and the
bias was highest at the slow-nfet corners, so process and temperature added
at the pairs that the locked corners use (slow and cold, fast and hot). A
nanoampere bias also charges its own nodes too slowly to follow a 1 us ramp,
and its start-up overshoot held the detector in reset until the supply was
near its final value.

## Fix
The level is now set while in reset by a divider of unit poly resistors
into one lvt nfet with a resistor load, near the density where its Vgs drifts
least with temperature. The comparator draws tens of microamperes, so it
follows a 1 us ramp to within about 20 mV, and it is switched off after
release. The bias only holds the released state.
