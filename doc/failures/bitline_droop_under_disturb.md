# Write bitline droop under the replica disturb

## Symptom
The monitor bench read the lowest write bitline at mid-disturb as 0.90 to
0.93 VDD (1.30 V at sf 1.4 V, 50 mV, on the step where the replica held),
against the 0.95 VDD at which the disturb counts as the static case that
hs_snm measures.

## Cause
The 2.52/0.15 precharge pfet is in triode and its on-resistance sets the
droop under the current that a held replica cell draws through its pass
gate. At sf the pfet is slow and hot, so the droop is largest there. A
milder disturb lets the replica hold at a higher level than the static case.

## Fix
The write-bitline precharge devices are 5.04/0.15. The same run at sf,
50 mV, reads 1.355 V (0.968 VDD) on the held step. The project row
monitor_bitline holds the lowest value over every search step at every
corner to at least 0.95 VDD.
