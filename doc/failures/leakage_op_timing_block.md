# Idle timing block slowing the standby operating point

## Symptom
With the two-phase write's timing columns in the macro, the leakage bench at
ff took 178 s of CPU against 49 s before, and its operating point took
several hundred Newton iterations in place of 164.

## Cause
The macro decks set every storage node's start state, and at first only the
two timing cells' held nodes were added. The rest of the idle block, its two
lines, its enable, the inverters' outputs and TRIP, was left to the
operating point, which then took the long way to the precharged state.

## Fix
`macro.cell_states` gives the whole idle state of the block: lines at VDD,
enable, inverter outputs and TRIP low. The leakage bench at ff then took
51.5 s again, and the pattern at tt 3 % more CPU than without the block.
