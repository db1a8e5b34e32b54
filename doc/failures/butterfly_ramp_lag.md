# Butterfly ramps that the cell's slow tails lag

## Symptom
At ss 1.4 V 0 C, 50 mV, nominal devices, code 6, the hs_snm bench gave a
held lobe of 222.5 mV. The same deck with a 4 us ramp gave 201.5 mV, and DC
sweeps of the forced nodes gave 199.6 mV. The model's comparison butterfly at
ss was 23.4 mV above a DC sweep, against the 15 mV that the model must hold,
while the model bench printed 0.36 mV: it compared ramps with ramps. The
mean - 4 sigma of the half-select rows read 27 mV high at ss and 9 mV high
at sf, and the worst joint move of the drift record 6 mV high.

## Cause
Each butterfly curve came from a 200 ns ramp on the forced node, 2 ns a
step. In the tails of the cell's transfer curves the responding node is
driven by subthreshold currents, which at ss and 0 C settle in
microseconds, so it lagged the ramp and both lobes read large. The ramp had
been set against a DC sweep only at a fast corner, where the lag is small.

## Fix
The forced node now rises over 1 ms, read at 350 even steps, so no node lags
it: halving the rate moves no lobe by more than 0.03 mV at any corner.
Against DC sweeps of the same points (row `hs_snm_static`, every corner,
nominal) it differs by at most 0.19 mV. DC sweeps themselves cost about 7 s
a sample in this deck, since ngspice's HSPICE mode, which the kit needs,
solves every DC point from a cold start. Read at the solver's own points,
the slow ramp's curves were not monotonic at their start, where the first
steps are picoseconds apart and device bypass moves the response by tenths
of a millivolt; `interp` reads them at the even steps. The model bench and
the two-phase bench take the same butterfly, so the model is fitted to
static butterflies and compared with them.
