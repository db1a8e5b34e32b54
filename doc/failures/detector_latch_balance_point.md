# Flip detector latch at its balance point in the leakage deck

## Symptom
With RR_RESET in the macro, the leakage bench read 84.8 uA of standby
current at ff against 4.4 uA before. Split by block
(`tools/leakage_split.py`), 80.4 uA of it flowed in the flip detector, whose
latch node FLIP_I sat at 0.91 V of 1.95 V through the whole transient.

## Cause
The decks gave no initial state to the detector's set/clear latch. The
operating point put both of its NAND gates at their balance point, and with
the clock stopped nothing in the transient moved the latch off it. The
circuit change only moved the operating point's path there.

## Fix
`macro.cell_states` starts the latch clear (FLIP_I at 0, FLIP_N at VDD) in
every whole-macro deck, as it starts every storage node. The leakage bench
then read 4.42 uA at ff.
