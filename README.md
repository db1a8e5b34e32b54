# sram16x16: 8T SRAM macro with aging-aware write-wordline level (SKY130)

sram16x16 is a 64-word by 4-bit SRAM macro for a wearable health monitor,
built from 8T cells on SKY130 1.8 V devices and specified from 1.4 to 1.95 V
and 0 to 85 C. Words are interleaved 4:1, so every write half-selects twelve
cells of its row. Bias-temperature aging weakens the devices that hold a
cell's value and erodes its half-select margin. At full write-wordline (WWL)
level an aged cell would miss its half-select margin at the fast-nfet,
slow-pfet corner, so the level is trimmed. A replica row of core cells with
pass gates five times wider sits on the core's write bitlines and fails
first, a flip detector reports it, and a level-search controller in
SystemVerilog lowers the WWL level of every driver until the replica holds.
A production tester reads the chosen thermometer code on seven CODE pins.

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

Every figure below comes from one CI run, `.ci/run` on a clean clone of
commit f4170aa (8 cores, fixed seeds, 200 mismatch samples where a row asks
for them), which ended in `SIGNOFF PASS` for `signoff/row16.toml` and
`SIGNOFF OPEN` for `signoff/sram.toml`. The pattern and read rows simulate
the drawn row16, extracted (capacitance only), in every row of the array,
with the other blocks as schematics. Every other figure is from the
schematic.

| Row (limit)                                    | Corner             | Result                              | View      |
|------------------------------------------------|--------------------|-------------------------------------|-----------|
| function_tt: pattern errors, fresh (0)         | tt                 | 0 of 272 bits, code 4               | extracted |
| pattern_aged: errors at 50 mV (0)              | tt, ss, ff, fs, sf | 0 at each; codes 3, 7, 0, 7, 4      | extracted |
| read_access, whole macro (<= 8 ns)             | ss                 | 2.54 ns (read 0; read 1 1.37 ns)    | extracted |
| HS-SNM mean - 4 sigma at 50 mV (>= 40 mV)      | tt, ss, ff, fs, sf | 129.3, 139.4, 117.3, 203.1, 80.7 mV | schematic |
| Write margin mean - 4 sigma, code 0 (>= 50 mV) | ss                 | 154.5 mV (mean 243.4, sigma 22.2)   | schematic |
| monitor_settle (<= 16 cycles)                  | all                | 15 at worst (ff)                    | schematic |
| monitor_monotonic (0 rises)                    | all                | 0                                   | schematic |
| standby_leakage (<= 10 uA)                     | ff                 | 4.14 uA (0.18 uA of it a Liberty estimate for the controller) | schematic |
| supply_power (<= 0.25 mW)                      | tt                 | 0.124 mW (with a Liberty estimate for the controller) | schematic |
| model_hs_snm, vmin_tt, yield_16kbit_1v4        | -                  | not built                           | -         |
| logic_bench, logic_reset                       | -                  | not built                           | -         |
| flow_routed, flow_setup, flow_hold (0, >= 0 ns) | slow, slow_hot, fast Liberty | 0 violations; setup 3.936 ns, hold 0.291 ns | routed layout |

The drawn row's own configuration passes DRC (KLayout deck and Magic's full
rules), LVS and row_pattern (0 errors at codes 0 and 7, 50 mV, at tt, ss and
ff, extracted), and catches its planted layout fault. The row is 69.5 by
11.3 um (`doc/layout.md`).

The project's own rows, all met in the same run, hold the WWL ladder (largest
step 1.15 times the mean, code 7 at VDD, monotonic), the RBL keeper (Q at
0.99996 VDD after a 2 us paused clock at ff), the monitor's code against the
replica pick (within one step), the tight-numerics rerun of every flipped-start
search (same code), the code fall from 0 to 50 mV (one step at tt and sf), the
write bitline at mid-disturb (0.954 VDD at worst, ss) and the replica level
after a rewrite (0.0018 VDD at worst). The pattern and power benches reached
the monitor's code at every corner.

The monitor settled on these codes in the same run.

| Corner | 0 mV | 25 mV | 50 mV |
|--------|------|-------|-------|
| tt     | 4    | 4     | 3     |
| ss     | 7    | 7     | 7     |
| ff     | 1    | 0     | 0     |
| fs     | 7    | 7     | 7     |
| sf     | 5    | 4     | 4     |

At sf with a 50 mV shift, full WWL level (code 7) leaves a half-select
mean - 4 sigma of 7.2 mV, and the code that the replica picks leaves 80.7 mV
(`make trim_benefit`, datasheet section 6). The crossings and the drift of a
code over supply and temperature are in `doc/crossings.md` and
`doc/drift.md`.

The CI run took 40 minutes on 8 cores. The sign-off summed 12,727 s of CPU
(12,462 s for the macro, 265 s for the row), over the 11,000 s budget, with
2.76 GB in its largest process. A second CI run, of commit 56c1000 (which
changes no figure), gave the same figures in 47 minutes and summed 14,503 s
(14,309 s and 194 s). On a 2-core machine that is 106 to 121 minutes, at or
over the 120 minutes that CI allows.

Rows that are not met, and parts of the specification that are not built yet,
are listed with their reasons in `signoff/pending`, which CI prints.

## 3. Sign-off and tests

The required tools are `signoff` (the sign-off command on the PATH), ngspice 45
with d_cosim, Verilator, Yosys with `read_slang`, the stock OpenROAD flow (at
`$FLOW_HOME`), Magic, netgen, KLayout, GNU
`time` and Python 3. The Python packages (numpy, pytest and gdstk, listed in
`requirements.txt`) are installed by `make` where they are missing. The two
commands are

```
make demo
make test
```

`make test` builds the controller's d_cosim library and the drawn row, runs
the project's own tests in `tests/`, and then `signoff run` on each
configuration in `signoff/`, whole, with at most six jobs. After each verdict
it prints the run's summed CPU time and its largest process.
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
| `flow/`             | stock OpenROAD flow script, settings and constraints of the controller, see `doc/flow.md` |
| `benches/`          | ngspice decks and command benches, one per figure group        |
| `tools/`            | aging, butterfly, netlist reader, sizing tables, Liberty estimate, crossings, drift, leakage split |
| `tests/`            | tests of the project's own measurements; `tests/cases/` decks  |
| `signoff/`          | configuration, locked limits (copied), pending list            |
| `doc/`              | datasheet, design review table, failures, sizing tables        |
