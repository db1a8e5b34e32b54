# Write margin missed at ss

## Symptom
wm at ss 1.4 V 0 C over 40 samples gave a mean of 39.9 mV with 38.4 mV sigma,
and three samples failed to write at code 0, against a mean - 4 sigma of at
least 50 mV.

## Cause
Code 0 sat at 0.69 VDD at ss, only 50 mV above the cell's flip point, and the
driver's 1.7/0.15 pull-up spread the code-0 level by 31.5 mV sigma, more than
the cell's own flip point did.

## Fix
The level range was compressed to 0.82 VDD at ss, which the half-select margin
allows, with a 2.0/0.15 pull-up and legs of 4.7 to 8.3 um re-tapered for even
steps. The code-0 level sigma fell to 8.5 mV. Over 200 samples the margin is
228.7 mV mean with 23.3 mV sigma (schematic, `signoff sim` of wm at ss).
