# Precharge returned early after a replica rewrite

## Symptom
At sf, 50 mV, PCH_N crossed 50 % after a rewrite while the replica wordline
was still at 0.97 V and WBL at 0.49 V, and the rewritten replica Q rose by
36 mV.

## Cause
In test mode the precharge was allowed back as soon as RR_WRITE fell. That
signal comes from the controller through its XSPICE bridge, a fraction of a
nanosecond after CLK, while in normal mode the precharge waits two delay
cells after CLK so that every write wordline is low first.

## Fix
The rewrite phase (CLK and RR_WRITE) is stretched by the same two delay cells
before it may release the precharge, so the margin no longer rests on the
bridge's delay. The monitor bench prints the largest replica Q after every
rewrite, and the project row monitor_rewrite holds it to at most 0.2 VDD.
