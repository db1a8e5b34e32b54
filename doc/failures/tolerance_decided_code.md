# Simulator tolerance decided the code

## Symptom
In the first-cut review runs, the replica pick at tt, 50 mV, was code 3 at reltol 1e-4 with a 0.1 ns step
and code 2 at the macro decks' reltol 2e-3. At 0 and 25 mV every setting gave
code 3, so the only aging step at tt came from the tolerance.

## Cause
A flip decided near the edge of the replica's margin is sensitive to the
integration error of a long disturb, and a loose reltol with device bypass
shifts that edge by more than the margin left.

## Fix
The monitor bench runs each flipped-start search twice, with its usual
settings and again at reltol 1e-4, a 0.1 ns step limit and no device bypass,
and the project row monitor_numerics requires the same final code. The ramp
start runs the same search from edge 1 on and is run once. The pattern and
power benches keep their looser settings and must reach the monitor's code
at the same corner and shift (goals pattern_code_error_* and
power_code_error_tt). A tight run at sf, 50 mV, cost 188 s of CPU against 25 s
for the usual one.
