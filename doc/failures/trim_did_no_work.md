# Trim did no work on the first-cut cell

## Symptom
In the first-cut review runs, with a 1.26/0.15 pull-down against a 0.84/0.15 pass gate, the aged core cell
at sf 1.4 V 85 C held 221 mV of half-select margin at code 7 and 292 mV at
code 0 (nominal devices). Code 7 alone would have met the 40 mV limit about
four times over. The skewed replica of that cut (pull-down 0.42/0.30, pass
gate 2.52/0.15) picked code 7 at ss and fs and code 0 at ff for every shift,
so its code followed process rather than aging.

## Cause
The read port is decoupled, so the 6T core has no read disturb to size for,
and a pull-down that strong leaves no half-select case for the trim to mend.
A replica with its own skewed latch does not share the core's response to
corner and aging.

## Fix
The pull-down is weakened by its length to 0.84/0.80 (a narrow one draws up
to 56 mV of sigma(Vth)). A nominal sweep at sf, 50 mV, gave 72 mV at code 7,
128 mV at code 4 and 193 mV at code 0, about 17 mV a step. The replica is now
the core cell with both pass gates five times wider and nothing else changed.
Ratios of 1.5 to 3 left the sf pick at code 5 to 7, where the core's
mean - 4 sigma is below 60 mV, and the pick saturates above a ratio of about
6 (code 3 at sf). The sizes were chosen with nominal and 40-sample runs of
the hs_snm bench at every corner and checked with 200-sample runs (see the
datasheet's trim-benefit table).
