# Replica disturb held on after a power-up with TM high

## Symptom
The logic bench (`benches/logic.py`) powered the controller up with TM
already high under Verilator seed 3. Past rising edge 17, when any search the
flops woke in must have ended, RR_EN stayed high for as long as TM was held
high, so the replica was disturbed without end. The case failed 588 checks,
and three random cases that also started with TM high failed too. The other
nine power-up draws passed.

## Cause
The search flops have no reset. One in eight power-up states has `rewrite`
set with `running` and `armed` clear. No branch of the search sequence
cleared `rewrite` outside a search, so it stayed set, and the disturb flop
copied it on every falling edge. That state cannot be reached from a state
after a rising edge with TM low, so the datasheet procedure hid it.

## Fix
`rewrite` is cleared on every rising edge with TM high outside a search. A
power-up with TM high now finishes at most one search and then idles until
the tester drops TM. The bench requires RR_EN and RR_WRITE to be low from rising
edge 17 in every power-up case with TM high, and all ten draws pass.
