# ss transient of the reset stopped at its first step

## Symptom
Every run of the reset at ss stopped before the first time point with "Transient op
failed, timestep too small", with the supply at 0 V. The other corners ran.

## Cause
Removing devices one at a time showed a single `nfet_01v8` of 0.42/20 um. At
that size the ss models give no usable solution with every node at 0 V. The
same device at L = 19 um runs.

## Fix
The sentinel's drain uses 0.42/19 um devices. The bench also starts the
transient without an operating point (`uic`), because at 0 V the slow corner
has too little conductance to solve one.
