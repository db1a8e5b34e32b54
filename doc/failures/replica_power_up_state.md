# Replica aged in its power-up state

## Symptom
The replica row had no defined value outside a search. With a 1 us supply
ramp, the clock low, the write-bitline precharge on and the replica wordline
low, all 16 nominal replica cells powered up holding Q = 1 at every corner,
and 10 to 16 of 16 did in sf mismatch samples. A part used with no search
(section 6.1 of the datasheet) ages them in that state. The monitor bench,
with each replica cell aged for the value it powered up holding, searched
codes 3/4/4 at tt, 4/4/5 at sf and 0/0/1 at ff for 0/25/50 mV, so the code
rose by one step with aging (row monitor_powerup_aged, `signoff sim` at each
corner on commit 9667fd1, schematic). ss and fs stayed at 6.

## Cause
Aging holding 1 strengthens the replica's Q-low lobe, which every search
rewrites and then disturbs, so an older part searched higher: the opposite
of tracking. Every bench aged the replica holding 0 and none read the state
it powered up in, so the rows passed.

At sf the half-select margin stayed inside its limit (the hs_snm bench in
its power-up mode, 200 samples, same commit, now `make powerup_margin`): mean
- 4 sigma 55.0 mV, against 88.1 mV with the replica aged holding 0 in the CI
run of commit 1214113. The cells that power up holding 0
age for 0 and flip first, so the pick rose less than it would with all 16
aged holding 1.

## Fix
Each replica cell has an nfet from Q to VSS (0.42/0.15), gated by the
controller's new output RR_RESET, which is high in reset and whenever no
search runs with TM high. The replica now powers up holding 0 and returns to
0 as soon as a search ends or TM falls. The monitor codes no longer rise
(tt 3/3/2, sf 4/3/3, ff 0/0/0, ss and fs 6/6/6; row monitor_powerup_aged in
the CI run of commit 0c14eb7). The power-up mode of the hs_snm bench at sf
read 87.55 mV (mean 153.68, sigma 16.53; the CI run of commit 2318cbe, and
`make powerup_margin` on commit 0c14eb7), the same as the hs_snm row at sf,
with no replica cell at 1 in any sample. Rows monitor_replica_powerup and
monitor_replica_idle hold the nominal replica at 0 after power-up and outside
each search at every corner, and row replica_powerup_ones holds every cell of
the 200 sf samples at 0 after the ramp. Those are the hs_snm rows' own draws,
so each ages as that row ages it, and the row costs a power-up transient a
sample in place of the whole search and butterfly. Every replica Q of those
samples ended below 1 uV (CI run of commit 0c14eb7), and so did 20 samples at
fs, where a slow nfet resets against a fast pull-up (`signoff sim` of the
replica_powerup bench on the same sources).
