# Reset drew 0.79 uA through short lvt pfets

## Symptom
The released reset drew 0.79 uA at ff, 1.95 V, 85 C, over the 0.5 uA limit,
while the bias branches it was built around carry about 50 nA.

## Cause
The inverters and the Schmitt trigger used `pfet_01v8_lvt` at 0.42/0.35 um so
that they pull up at 0.5 V. Off with 1.95 V across it at ff, 85 C, one such
device leaks 367 nA. The lvt nfets at L = 0.15 um had the opposite problem:
at 0.5 V, ss, 0 C a 0.42/0.15 um device carries 3 nA, against 63 nA at
0.42/1 um, so the brown-out path was too slow.

## Fix
Pfets that are off after release are standard `pfet_01v8` at L = 0.5 um
(3 pA) where they need not act at 0.5 V, and lvt at L = 1 um (2.3 nA, 8 nA
on at 0.5 V, ss, 0 C) where they must. Nfets that act at 0.5 V are lvt at
L = 0.5 to 1 um. The released current is now 72 nA at ff, 1.95 V, 85 C.
