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
The macro decks hold each storage node through a switch (1 ohm on, 1e15 ohm
off) to a source at its start level, and the switches open 10 ps into the
transient. The operating point now takes about a second, and the pattern's
code and errors, the leakage and the power are unchanged.
