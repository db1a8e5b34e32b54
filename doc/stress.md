# sram16x16 stress runs

## 1. Runs

The transistor pattern bench (`benches/pattern.py`) was run below the
specification's lowest supply and at the datasheet's fastest clock, outside
CI. The bench simulates the whole macro with its controller, the drawn row
extracted in place in every row of the array and the other blocks from their
schematics. A run starts with the power-on reset released by the deck's
initial conditions, runs the level search with TM, writes and reads back a
checkerboard over all 64 words and then its inverse on row 15, 272 bits in
all. Every cell is aged by 50 mV for the value that it is written to.

`make vmin_pattern` runs the bench at tt at 1.112 V, the lowest supply that
the model bench gives at typical (CI run of commit b8531fc), and 0.1 V below
it. The model's figure covers only the cells' half-select and code-0 write
margins, so these runs take the decoder, sense, controller and clock phases
below 1.4 V. `make pattern_40mhz` runs the bench with a 25 ns clock (40 MHz)
at ss and sf at their own 1.4 V, through the bench's `period_ns` parameter
(`--at period_ns=25`). Every clock edge, input move and sample time of the
deck scales with the period, the search included. Each run keeps its folder in
`build/stress/NAME` and its command and output in `build/stress/NAME.log`.
This record is written by `tools/stress.py` from those files.

The runs are listed in the following table, with the commit checked out when
each started. The 25 ns runs used the bench's `period_ns` parameter before it
was committed. With the parameter unset the bench writes the same deck as at
that commit. The view of every run is the schematic with the drawn row
extracted in place.

| Run | Make target | Corner | VDD (V) | Temperature (C) | Shift (mV) | Clock | Commit |
|-----|-------------|--------|---------|-----------------|------------|-------|--------|
| tt_1v112 | vmin_pattern | tt | 1.112 | 27 | 50 | 50 ns (20 MHz) | 9cdacad |
| tt_1v012 | vmin_pattern | tt | 1.012 | 27 | 50 | 50 ns (20 MHz) | 9cdacad |
| ss_25ns | pattern_40mhz | ss | 1.4 | 0 | 50 | 25 ns (40 MHz) | 9cdacad |
| sf_25ns | pattern_40mhz | sf | 1.4 | 85 | 50 | 25 ns (40 MHz) | 9cdacad |

## 2. Results

A run passes when the bench ran to its end, checked 272 bits and read none of
them wrong. The code is the one that the search left on the CODE pins, and the
CPU time is that of the ngspice run.

| Run | Errors | Bits | Code | CPU (s) | Verdict |
|-----|--------|------|------|---------|---------|
| tt_1v112 | 0 | 272 | 6 | 760 | pass |
| tt_1v012 | 0 | 272 | 6 | 673 | pass |
| ss_25ns | 0 | 272 | 6 | 660 | pass |
| sf_25ns | 0 | 272 | 3 | 649 | pass |

## 3. Supply below 1.4 V

Every run of `make vmin_pattern` read all 272 bits right. The search ended at
code 6 at 1.112 V and code 6 at 1.012 V. At 50 ns and the corner's own supply,
the CI run of commit b8531fc ended at code 2 at tt. CODE reads 0 while the
reset is held, so the reset stayed released through each search. Code 6 is the
highest code that a search leaves, reached when the replica row holds at full
level and only the guard step is taken off. The half-select margin at a fixed
code grows as the supply falls (the datasheet, section 8), which is why the
replica no longer flips.

Each run is one sample with nominal devices and a 50 mV shift. It shows that
the decoder, sense, controller and clock phases work at these supplies, and it
is not a yield. The model's 1.112 V is the supply at which 272 bits with
mismatch still reach a 99 % pattern yield, set by the write at code 0, and
these runs neither confirm nor move it.

The searches of these runs ran below 1.4 V, although the datasheet allows TM
high only with VDD between 1.4 and 1.95 V. A part searched in that range keeps
its code when the supply is lowered (code 2 at tt, 1.8 V), and no run below
1.4 V wrote at such a code or at code 0.

## 4. Power-on reset below 1.4 V

The power-on reset releases between 1.08 and 1.23 V at the locked corners
(1.15 to 1.17 V at tt). A scratch deck of the reset alone, ramped from 0 V to
1.012 V and to 1.112 V in 1 us and in 10 ms at the five locked corners, kept
POR_N below 0.1 mV after every ramp to 1.012 V. After the ramps to 1.112 V the
reset released at ff and sf (85 C) and stayed asserted at tt, ss and fs.

The pattern deck starts with the reset already released by its initial
conditions, which a part powered up to 1.012 V never reaches, nor one powered
up to 1.112 V at tt, ss or fs. Such a part holds POR_N low, its controller
stays reset with CODE at 0, and a TM rise starts no search. Reads and writes
are not gated by the reset and run at code 0, the lowest write-wordline level,
which no run below 1.4 V has simulated. The results of section 3 therefore
hold only for a part whose reset was released at a higher supply. The released
reset stays released down to its re-arm level of 0.63 to 0.91 V, so a supply
lowered to 1.012 V after release keeps it released, as in these runs.

## 5. Clock at 40 MHz

Every run of `make pattern_40mhz` read all 272 bits right. The search ended at
code 6 at ss and code 3 at sf. At 50 ns and the corner's own supply, the CI
run of commit b8531fc ended at code 6 at ss and code 3 at sf. The search with
its disturbs halved to 25 ns therefore reached the same code at each corner.

At 25 ns each phase of the cycle is halved. The write bitlines and read
bitlines precharge while CLK is low (12.5 ns, less the two delay cells after
the falling edge before the precharge returns), the write pulse and the read
run while CLK is high (12.5 ns), and each replica disturb lasts one period (25
ns). The runs save only Q and CODE, so the slack left in each phase was not
measured. The read access at ss, 1.4 V, 0 C is 2.54 ns (read bench, extracted
row, CI run of commit b8531fc) against the 12.5 ns high phase.

## 6. Not covered

Each point was run once, without mismatch samples and at the corner's
temperature only. The runs below 1.4 V are at tt only and the 25 ns runs at ss
and sf only. A real supply ramp and the reset's release were not simulated on
the macro, and no run below 1.4 V wrote at code 0.
