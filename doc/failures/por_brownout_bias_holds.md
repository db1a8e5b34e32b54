# Bias core kept running through a 0.5 V dip

## Symptom
After a dip to 0.5 V POR_N stayed high for the whole 10 us, and on recovery
the reset released after 0.7 us instead of a full delay.

## Cause
The released state was to fail when the bias core stopped. It did not stop:
the core's nfet gate `nbias` sits on the gate of its 8/20 um device and keeps
its charge through the 10 us of the dip, so that device pulled the pfet gate low
and the mirror that holds `dly` high went on sourcing current at 0.5 V.

## Fix
A sentinel node is pulled up by the bias through two standard-threshold
pfets, which stop passing it below 0.63 to 0.91 V, and pulled down by a fifth
of the bias, which the held `nbias` keeps alive. When it falls it empties
`dly` through an lvt nfet, and the hold mirror now feeds `dly` through a
standard pfet that carries picoamperes at 0.5 V. The held gate now helps: it
keeps the sentinel's drain on at 0.5 V.
