# Operating point of the macro decks took up to a minute

## Symptom
A whole-macro transient spent 20 to 60 s in its initial operating point, for
about 40 Newton iterations, while the same deck solved its operating point in
under a second with `op`. The time grew with the load on the machine.

## Cause
The decks set the 544 core and replica storage nodes with `.ic`. In the
transient's operating point ngspice 45 clears the matrix row of each `.ic`
node on every iteration by looking up every column of the matrix, about
20,000 of them, so each iteration cost up to a second. `.nodeset` in place of
`.ic` is cleared the same way and took 26 s.

## Fix
None kept. Holding each storage node through a switch (1 ohm on, 1e15 ohm off)
to a source at its start level, opened 10 ps into the transient, took the
operating point to about a second with the pattern's code and errors, the
leakage and the power unchanged. The decks keep `.ic`, because that puts an
ideal switch on every storage node of the core and replica, and the benches
place no ideal element on the macro's own nets. The cost is about 20 s of
CPU on each whole-macro run, nine runs in a sign-off.
