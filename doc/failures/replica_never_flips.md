# Replica cell never flipped

## Symptom
The hs_snm bench picked code 7 at every corner with a 50 mV shift. The replica
cell, first a copy of the core cell with 25 % wider pass gates, held its 0
through the whole disturb even with pass gates three times the core's width.

## Cause
With both write bitlines held high, the pass gate on the 0 side passes a high
level as a source follower, so the bump on Q saturates near 0.35 V at ss and
sf 1.4 V. The pass gate on the 1 side holds QB up at the same time, which
raises the trip point of the inverter that would have to flip. A symmetric
cell therefore keeps its 0 over the whole range of practical sizes, and the
core cell's half-select margin is above 200 mV at every corner.

## Fix
The replica is skewed: a 2.52 um pass gate and a 0.42/0.30 pull-down on the
Q side, the core cell's 0.84 um pass gate and 1.26 um pull-down on the QB
side. It now flips at full level at tt, sf and ff and stops at a lower code,
so the level search acts on transistors. The guard band between the replica
and the core is large and is not yet sized against the core's margin.
