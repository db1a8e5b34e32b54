# Level code unknown at power-up and after an aborted search

## Symptom
The controller had no reset. Its flops woke in any state, so CODE could read
any value from power-up until the first search ended, and a search cut short
by a TM fall left the level it was passing through. At sf, 1.4 V, 85 C and a
50 mV shift, code 7 leaves a half-selected cell 6.7 mV of mean - 4 sigma
against the specification's 40 mV (`make trim_benefit` on commit b8531fc,
schematic, 200 samples). A
wearable powers up in the field with no tester to run a search, so the first
writes could disturb half-selected cells at that level.

With TM held high through a slow supply ramp, a search could also run wholly
below 1.4 V (16 cycles take 0.8 us of a 10 ms ramp) and return code 6 or 7,
and an asynchronous release could split the flops on the start edge.

## Cause
The datasheet relied on a search after every power-up, before the first
write, and on the tester holding TM high for the whole search. Neither holds
for a part in use.

## Fix
A power-on reset (`cells/por.spice`) inside the macro holds the controller
at code 0, the lowest WWL level, until the supply has passed its release
threshold and for at least 1 us after it, and fires again after a brown-out.
Code 0 meets every row: the highest half-select margin, and the write margin
row is set at code 0. The controller's release is synchronised to CLK, a
search starts only on a TM rise seen after the release, and a TM fall before
the search ends returns code 0. The outputs are gated by the reset itself, so
CODE reads 0 even before a clock edge. The logic bench, the Icarus reset test,
the `por` bench and the `early_write` macro bench cover it.
