# Start-state guesses sending the operating point into gmin stepping

## Symptom
One of 200 samples of the tpw bench at sf 1.4 V 85 C, 50 mV (sample 28)
stopped with "Dynamic gmin stepping failed" at the operating points taken at
full level after the trip, and one of them left the wordline at 0.15 V.

## Cause
The deck guessed a start state for every cell of the drawn row. The fifteen
cells beside the half-selected one sit on held bitlines, and at full level
with both lines high a mismatched cell of that sample could hold only the
other value, so its guess was far from any solution.

## Fix
Only the half-selected cell and the timing cells get a start state; the
row's other cells are left to the operating point. Sample 28 then needs no
gmin stepping, and the nominal runs at sf 1.4 and 1.95 V give the same line
level and held lobe as before to 0.3 mV.

The next 200-sample run at sf 1.4 V stopped the same way at sample 54, whose
operating point needed more than the default 100 Newton iterations. The trip
deck now allows 1,000 (`itl1`), and sample 54 then runs without gmin
stepping to the same trip time and line level as its gmin-stepped run.
