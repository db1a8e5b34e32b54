# Core write against the replica's precharge hold after TM falls

## Failing case
If TM falls just before a rising edge, the control block's latched TM
releases the core's write phase at that edge while the controller's last
replica disturb, with the write-bitline precharge held on, runs to the next
falling edge. A write in that cycle then drives its column against the
precharge. The case was found on the design, not in a simulation.

## Cause
The control block gated the core phases with its own latched TM only. The
disturb window is set by the controller's falling-edge flop, which the
latched TM does not see.

## Fix
The controller drives TM_HOLD, the TM of the previous rising edge retimed to
the falling edge, and the control block ORs it with the latched TM in front
of the write and read phases. Core accesses are blocked for the cycle after
TM falls. The logic bench checks TM_HOLD's timing, and the `early_write`
macro bench issues a write in that cycle and reads back the word unchanged.
In a copy of the project whose control block left TM_HOLD out of the OR, the
same bench read back the word as written in the blocked cycle, 4 bit errors
at sf, 50 mV (`signoff sim signoff/sram.toml early_write --corner sf`, a
run outside CI).
