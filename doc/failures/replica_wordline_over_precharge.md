# Level search ran to code 0 on transistors

## Symptom
The monitor bench ended every search at code 0 at tt, sf and ff, for every
aging shift, while hs_snm picked codes 3 to 5 for the same corners from the
same replica cells on held bitlines.

## Cause
Two timing faults at the end of a rewrite. The controller's rr_write fell just
after the rising edge that followed the rewrite, so control's CLK-gated
rewrite phase and detector clear pulsed for about 0.5 ns in the middle of a
disturb. Worse, the replica wordline stayed high from the rewrite into the
disturb while the precharge lifted the write bitline from 0 V. The rising
bitline pulled the written 0 over the detector's trip before the disturb
proper began, so every disturb flipped.

## Fix
rr_write now ends at the falling edge that starts the disturb. In control the
disturb enable waits two delay cells, so the replica wordline drops while the
bitlines recover, and the precharge returns two delay cells after CLK falls,
once every write wordline is low. The write-bitline precharge was doubled to
2.52/0.15. The monitor now ends at codes 3 to 5 at tt and sf and agrees with
hs_snm's pick at 50 mV (schematic, `signoff sim` of monitor at tt, sf, ss).
