# Pattern bench over its CPU budget

## Symptom
The whole-macro pattern bench took 1409 s of CPU at tt (157 clock cycles),
against a budget of 8 minutes a corner, and the first run hit its 30-minute
time-out.

## Cause
About 3,700 kit MOSFETs with per-instance binned models. A clock cycle
costs about 100 time points of four to five Newton iterations, at about
10 ms an iteration. On a bare-array test deck the default sparse solver was
2.5 times slower than KLU, and on a short macro run the default step control
took a third more iterations.

## Fix
Partly. With KLU, device bypass, a 5 ns maximum step and looser step control
(trtol 10, reltol 2e-3) a cycle costs about 9 s of CPU, and the bench's
time-out is 60 minutes. The pattern still needs 19 to 25 minutes a corner in CI,
so CI exceeds its 30-minute aim. The remaining options are a faster clock for
the access cycles and fewer kit devices in the periphery.

The operating point's share was cut later (see the note on the operating
point of the macro decks). A pattern run at tt is now 97 % transient, at
about 71 time points a cycle and 5.3 Newton iterations a time point.
