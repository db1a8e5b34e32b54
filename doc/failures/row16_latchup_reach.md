# Drawn row missed Magic's latch-up reach above the well band

## Symptom
The first GDS of row16 failed Magic's full rules with 31 LU.2 errors ("N-diff
distance to P-tap must be < 15.0um") on the second write half of the middle
cells, and with li.5 errors on the contact rows of the shunt legs.

## Cause
The p-taps sat only at the pair edges under the read port. The n-well band of
the pull-ups runs the whole length of the row, and Magic grows the reach of a
p-tap around a well, not across it, so the write halves above the band were
more than 15 um from any tap except near the ends of the row. The legs' local
interconnect covered their two-licon rows with no overlap at the ends of the
row of contacts.

## Fix
Each pair axis gets a p-tap above the second write half, tied to the upper
VSS rail. The legs' contact rows are covered by 0.08 um of local interconnect
above and below. DRC and LVS are part of `signoff run signoff/row16.toml`.
