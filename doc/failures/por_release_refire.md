# Reset fired again 0.4 us after release on a slow ramp

## Symptom
On a 10 ms ramp at tt the reset released, then POR_N fell again 0.4 us later
and released after a second, shorter delay. The bench's largest POR_N before
release read 1.0 VDD.

## Cause
The same `rst` edge ended the supply-low flag's gate and switched off the
comparator. The comparator's output rose to VDD as soon as its source switch
opened, while `rst` was still halfway, so the flag's NAND saw both inputs
high for a moment, emptied part of the delay capacitor and set `rst` again.

## Fix
The comparator, the divider and the delay reference are switched by `rst_d`,
two inversions after `rst`, so that the flag is held off before the
comparator output is released.
