# Controller flip-flop lost its state in a long time step

## Symptom
The first power run with the controller on kit cells (tt, 50 mV) ended its
search at code 5, where the same deck under d_cosim reached code 3. The
`running` flip-flop fell while CLK was low, about 10 ns after the falling edge that
started the disturb at code 5, in a single 3.35 ns time step just after FLIP
rose. Master and slave latch both changed state in that step. The controller
then waited with `rewrite` high and never stepped again.

## Cause
Numerical, not logical. The macro decks integrate with trap, a loose reltol
(2e-3) and a 5 ns step limit, and the controller's nodes ring by about 20 mV
from point to point. In a step that long the latch's capacitors hold its
nodes too weakly, and the solution settled in the other stable state. The
run with device bypass off failed in the same step. With a 1 ns limit the
flip-flop held, and the search stepped on as the RTL does. A controller alone
with the same options and a FLIP waveform like the macro's jumped from code 4
to 7 on a hold cycle at 5 ns, and searched down to 3 at 1 ns.

## Fix
The power bench limits its step to 1 ns. The leakage bench keeps 5 ns,
because its clock is stopped and no controller node moves.
