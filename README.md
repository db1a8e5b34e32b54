# sram16x16: 8T SRAM macro with aging-aware write-wordline level (SKY130)

sram16x16 is a 64-word by 4-bit SRAM macro for a wearable health monitor,
built from 8T cells on SKY130 1.8 V devices and specified from 1.4 to 1.95 V
and 0 to 85 C. Words are interleaved 4:1, so every write half-selects twelve
cells of its row. Bias-temperature aging weakens the devices that hold a
cell's value and erodes its half-select margin. At full WWL level an aged
cell would fail its half-select margin at the fast-nfet, slow-pfet corner, so
the level is trimmed. A replica row of core cells with five-times wider pass
gates sits on the core's write bitlines and fails first, a flip detector reports it, and a
level-search controller in SystemVerilog lowers the write-wordline (WWL) level
of every driver until the replica holds. A production tester reads the chosen
thermometer code on seven CODE pins.

## 1. Block diagram

```
            CLK WE A[5:0] D[3:0] TM                         CODE[6:0]
              |    |    |     |   |                              ^
              v    v    v     v   v                              |
        +------------------------------+   RR_EN RR_WRITE  +------------+
        | control: input latches,      |<------------------| level_ctrl |
        | phases, column selects,      |   DET_CLR, CODE   | (d_cosim)  |
        | CODE -> LEGON, replica force |                   +------------+
        +------------------------------+                         ^ FLIP
           |WPH/RPH      |LEGON     |RWWL_EN, RLEG               |
           v             v          v                            |
     +-----------+  +-----------------------+  +-------------+   |
     |row_decoder|->| array: 16 x row16     |  | replica_row |-->flip_detector
     | 4 -> 16   |  | (16 bitcell8t,        |  | 16 cells,   |
     +-----------+  |  wwl_driver,          |  | pass gates  |
                    |  rwl_driver per row)  |  | 5x, driver  |
                    +-----------------------+  +-------------+
                        |  WBL/WBLB/RBL (16 columns, shared)  |
                        v                                     v
                    +---------------------------------------------+
                    | 4 x column_io: precharge, write drivers,    |
                    | 4:1 multiplexer, skewed sense, keeper, Q    |
                    +---------------------------------------------+
                                          |
                                          v  Q[3:0]
```

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for
every size beside its device. The controller is `rtl/level_ctrl.sv` and runs
inside the transient through ngspice's d_cosim with Verilator.

## 2. Results

The table below gives the specification's rows as measured so far. Its
figures come from a run made before the drawn row was put in the array, so
every figure is from the schematic. The macro configuration now simulates the
extracted row16 in every row of the array (see `doc/layout.md`).

All figures below come from the whole `signoff run signoff/sram.toml` that
`.ci/run` makes, on 8 cores (fixed seeds, 200 mismatch samples where a row asks for
them) and are schematic figures.

| Row (limit)                                   | Corner            | Result                            |
|-----------------------------------------------|-------------------|-----------------------------------|
| function_tt: pattern errors, fresh (0)        | tt                | 0 of 272 bits, code 4             |
| pattern_aged: errors at 50 mV (0)             | tt, ss, ff, fs, sf | 0 at every corner, codes 3, 7, 0, 7, 4 |
| read_access (<= 8 ns)                         | ss                | 2.93 ns                           |
| HS-SNM mean - 4 sigma at 50 mV (>= 40 mV)     | tt, ss, ff, fs, sf | 332, 229, 308, 264, 210 mV        |
| Write margin mean - 4 sigma, code 0 (>= 50 mV) | ss               | 135.5 mV (mean 228.7, sigma 23.3) |
| monitor_settle (<= 16 cycles)                 | all               | 15 worst (ff)                     |
| monitor_monotonic (0 rises)                   | all               | 0                                 |
| standby_leakage (<= 10 uA)                    | ff                | 8.59 uA (controller 0.18 uA of it, Liberty estimate) |
| supply_power (<= 0.25 mW)                     | tt                | 0.101 mW (controller 0.002 mW of it, Liberty estimate) |
| model_hs_snm, vmin_tt, yield_16kbit_1v4       | -                 | not built                         |
| logic_bench, logic_reset, flow rows           | -                 | not built                         |

The project's own rows hold the WWL ladder (largest step 1.15 times the mean,
code 7 at VDD, monotonic at every corner), the RBL keeper (Q held at 0.9999
VDD through a 2 us paused clock at ff) and the agreement of the monitor's code
with the replica pick for the same devices (within one step at every corner,
shift and start).

The monitor settles on these codes, from the monitor bench of the same run.

| Corner | 0 mV | 25 mV | 50 mV |
|--------|------|-------|-------|
| tt     | 4    | 3     | 3     |
| ss     | 7    | 7     | 7     |
| ff     | 0    | 0     | 0     |
| fs     | 7    | 7     | 7     |
| sf     | 5    | 5     | 4     |

The WWL ladder and a half-select butterfly from the same run are in
`doc/plots/`.

The whole CI run (`.ci/run` on a clean clone) took 38.3 minutes, over the
30-minute aim, because each pattern run needs 1167 to 1485 s of CPU.

Rows that are not met, and parts of the specification that are not built yet,
are listed with their reasons in `signoff/pending`, which CI prints.

## 3. Sign-off and tests

The required tools are `signoff` (the sign-off command on the PATH), ngspice 45
with d_cosim, Verilator, Yosys with `read_slang`, and Python 3 with numpy and
pytest. The test command is

```
make test
```

which builds the controller's d_cosim library, runs the project's own tests in
`tests/`, and then `signoff run` on each configuration in `signoff/`, whole.
`.ci/run` installs what CI needs and calls it. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every
failing item is on the pending list and nothing is signed off.

`make gds` draws the core row into `build/gds/row16.gds`, which
`signoff/row16.toml` checks for DRC and LVS and simulates after extraction.
`make demo` runs the whole-macro pattern bench at the typical corner and prints
its result.

`make crossings` runs each block's shortest bench at the corner crossings, and
`make drift` sweeps the searched code over supply and temperature at sf. Both
run outside CI on two cores, about 30 and 90 minutes. Their results are in
`doc/crossings.md` and `doc/drift.md`. Single benches run while designing with
`signoff sim signoff/sram.toml BENCH --corner tt`.

## 4. Contents

The repository is laid out as follows.

| Path                | Contents                                                      |
|---------------------|---------------------------------------------------------------|
| `cells/`            | leaf blocks and the levels above them (row16, array, sram16x16) |
| `layout/`           | gdstk script of the drawn row (row16), see `doc/layout.md`     |
| `rtl/`              | level-search controller and its d_cosim wrapper                |
| `benches/`          | ngspice decks and command benches, one per figure group        |
| `tools/`            | aging, butterfly, netlist reader, sizing tables, Liberty estimate |
| `tests/`            | tests of the project's own measurements; `tests/cases/` decks  |
| `signoff/`          | configuration, locked limits (copied), pending list            |
| `doc/`              | datasheet, design review table, failures, sizing tables        |
