# Reset delay cut to 0.1 us by the bias start-up

## Symptom
With the delay capacitor charged by a mirror of the bias core, a 1 us ramp
at tt released POR_N 0.1 us after the release level. Once the sentinel was
added, the same ramp restarted the delay about 1 us after it began.

## Cause
The start-up kick pulls the core's pfet gate to ground, and the core then
carries many times its current for several hundred nanoseconds. The
mirror charged the capacitor at that current. The overshoot also raised the
sentinel's nfet drain above its pfet pull-up, so the sentinel saw a lost
supply and emptied the capacitor.

## Fix
While in reset the capacitor is charged from a resistor-set reference
(`dbias`), which settles in nanoseconds and is off after release. The bias
mirror only holds `dly` high once released, and the sentinel's drain is
switched off in reset, so the core's start-up no longer reaches either.
