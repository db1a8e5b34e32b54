# Write-wordline driver sized at sf missed its step ratio at ss

## Symptom
With the legs sized at sf 1.4 V alone, code 0 fell to 0.43 VDD at ss 1.4 V
0 C and the largest step was 2.1 times the mean.

## Cause
At ss the pull-up has the least overdrive, so it leaves triode first and the
last legs pull the level down much harder than the first.

## Fix
The legs are tapered in length (8.0 um for leg 0, the last to turn on, down to
4.0 um for leg 6), and the ladder is checked at every corner by the
wwl_driver bench. The binding corner is ss, not sf.
