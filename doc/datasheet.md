# sram16x16 datasheet

## 1. Description

sram16x16 is a 64-word by 4-bit static RAM on SKY130 1.8 V devices, built from
8T cells with a decoupled read port. A write half-selects the other twelve
cells of its row, because bit b of a word sits in column 4b + A[1:0]. Aging
weakens the devices that hold a cell's value and shrinks its half-select
margin, so the write wordline (WWL) level is trimmed on chip. A replica row on
the core's write bitlines is disturbed longer and harder than any core cell, a
flip detector reports its failure, and a level-search controller lowers every
WWL driver by one step per flip. The tester reads the chosen level on CODE.

The technique follows Low-Voltage Aging-Tolerant SRAM Designs (Lee Zhao Chuan,
2018), sections 2.3.3 and 3.3.2.

## 2. Pins

The macro has the following pins.

| Pin       | Dir | Function                                                        |
|-----------|-----|-----------------------------------------------------------------|
| CLK       | in  | inputs captured on the rising edge; bitlines precharge while low |
| WE        | in  | 1 writes D to A, 0 reads A onto Q                               |
| A[5:0]    | in  | A[5:2] row, A[1:0] column group                                 |
| D[3:0]    | in  | write data                                                      |
| Q[3:0]    | out | read data, held until the next read                             |
| TM        | in  | 1 runs the level search; core accesses are blocked while high and in the cycle after it falls |
| CODE[6:0] | out | thermometer WWL code, all ones (code 7) is full supply; 0 from power-up until a search ends |
| TPW       | in  | 1 selects the two-phase write (section 13), 0 the single-phase write; changed only while CLK is low |
| VDD, VSS  | -   | 1.4 to 1.95 V, 0 to 85 C                                        |

## 3. Operating conditions

The macro is specified at the following corners of the kit's models.

| Corner | Process             | VDD (V) | Temperature (C) |
|--------|---------------------|---------|-----------------|
| tt     | typical             | 1.80    | 27              |
| ss     | slow                | 1.40    | 0               |
| ff     | fast                | 1.95    | 85              |
| fs     | slow nfet, fast pfet | 1.40   | 0               |
| sf     | fast nfet, slow pfet | 1.40   | 85              |

The nominal clock is 20 MHz and the fastest is 40 MHz.

## 4. Timing

Every input is captured by a latch that is transparent while CLK is low and
closes on the rising edge, so an input must be stable before the rising edge
and held through the high phase. The table gives the timing at which the
macro was simulated. Setup and hold times of the input latches were not
characterised on their own.

| Parameter                         | Value                                   | Source                       |
|-----------------------------------|-----------------------------------------|------------------------------|
| Clock period                      | 50 ns (20 MHz) nominal, 25 ns (40 MHz) fastest | CI benches at 50 ns; pattern at 25 ns at ss and sf (`doc/stress.md`) |
| Clock duty cycle                  | 50 %                                    | every bench                  |
| Inputs stable before CLK rises    | 25 ns as simulated                      | inputs move at the falling edge |
| Inputs held after CLK rises       | the whole high phase (25 ns at 20 MHz), no longer | latches open at the falling edge; the benches move inputs there |
| CLK rise to Q valid (read access) | 2.56 ns at ss, 1.4 V, 0 C               | read bench, extracted row    |
| Q held                            | until the next read's access time       | Q latch                      |
| TM to the search's first edge     | as any input                            | controller samples TM at the rising edge |
| Reset release to a search         | two rising edges, then one with TM low  | reset synchroniser, section 6 |
| TM fall to the next core access   | one cycle ignored                       | TM_HOLD, section 6.2 |

The whole-macro benches of the sign-off run at 20 MHz. The controller's
timing closes at 40 MHz (section 10), and the transistor pattern, search
included, was also run at 40 MHz at ss and sf, 1.4 V, with a 50 mV shift
(`make pattern_40mhz`, schematic with the drawn row extracted in place,
`doc/stress.md`). It read 0 of 272 bits wrong at each corner, and the search
ended at codes 6 and 3, the codes of the 20 MHz runs. The slack left in each
phase of the cycle at 25 ns was not measured.

## 5. Operation

A read raises the selected row's read wordline in the CLK-high phase. Each
read bitline is sensed by a skewed inverter, the column group's bit passes the
read multiplexer, and the Q latch is transparent for the rest of the phase. A
half keeper holds every undischarged read bitline, so a read of 1 survives a
paused clock.

A write drives the selected column of each bit and raises the selected WWL to
the level that CODE sets, for the CLK-high phase. The other columns float at
their precharge level.

The WWL level at each code is given below as a share of VDD at each corner
(wwl_driver bench, schematic, CI run of commit 458cf46). Code 0 sits at 0.82
(ss) to 0.875 (ff and fs) of VDD, each step is at most 1.15 times the mean
step, and code 7 is VDD.

![WWL level against code at each corner](plots/wwl_levels.png)

Each row of the core is drawn as below (`layout/row16.py`, 69.5 by 11.3 um):
sixteen 8T cells in mirrored pairs, then the WWL and RWL buffers and the
seven shunt legs of the WWL driver. The picture is of the layout, not of a
simulation, and `doc/layout.md` describes it.

![Drawn core row, row16](plots/row16_layout.png)

## 6. Power-up and level search (test mode)

### 6.1 Power-up

A power-on reset inside the macro (`cells/por.spice`) holds the level-search
controller at code 0, the lowest WWL level, from power-up until VDD has passed
the reset's release threshold and for a delay after it, and again after any
brown-out that takes VDD below its re-arm level. Code 0 meets every row of
section 9: it gives the highest half-select margin, and the write-margin row
is set at code 0. The memory may therefore be written and read as soon as the
reset has let go, with no search. The release level lies between 1.08 and
1.23 V and the delay between 1.4 and 5.0 us at the five corners (section 9,
schematic), and a supply that falls below 0.63 to 0.91 V re-arms the reset
(`doc/por.md`).

The controller leaves reset two rising edges of CLK after the reset lets go.
CODE reads 0 while the reset is held, whatever state the controller's flops
woke in. The replica cells power up in any state, so RR_RESET pulls each
replica's Q to 0 from power-up on, and again whenever no search runs. The
replica then ages holding the value that a search disturbs, as the core's
most-aged cells do, also on a part that is used with no search. A part powered up to a supply below the release level stays in
reset, with CODE at 0, and a TM rise starts no search there; reads and
writes are not gated by the reset.

### 6.2 Search procedure

A search raises the code to the highest level at which the replica row holds,
less one guard step, which gives the selected cells more write margin and
draws less WWL leg current than code 0. The tester runs it with the following
procedure.

1. Bring VDD inside 1.4 to 1.95 V with CLK running. TM may be high only while
   VDD is in that range.
2. Hold TM low for at least one rising edge of CLK after the reset has let go
   and the controller has left reset (section 6.1). A search starts only on a
   TM rise seen after that, so TM held high through power-up starts none.
3. Raise TM and keep CLK running at 20 MHz for 16 cycles. The search starts on
   the first rising edge that sees TM high, at code 7.
4. Read CODE[6:0] after the 16th cycle and lower TM. CODE holds its value
   until the next search, a TM fall in mid-search, or a reset.
5. The core ignores any read or write in the cycle after TM falls (the first
   rising edge that sees TM low). Normal accesses resume at the next edge.

The controller samples TM and FLIP on rising edges of CLK. The search runs
as follows at 20 MHz, with times from the first rising edge that sees TM high
(edge 1).

| Edge        | Time (ns) | Controller                                   | Replica row                                        |
|-------------|-----------|----------------------------------------------|----------------------------------------------------|
| 0           | -50       | sees TM low, arms the search                 | idle, held at Q = 0 by RR_RESET                    |
| 1 rise      | 0         | CODE = 7, RR_WRITE and DET_CLR high, RR_RESET low | rewritten to 0 at full level in the high phase, detector cleared |
| 1 fall      | 25        | RR_WRITE low, RR_EN high                     | disturb at the CODE level, write-bitline precharge held on |
| 2 fall      | 75        | RR_EN low                                    | disturb ends                                       |
| 3 rise      | 100       | FLIP sampled                                 | no flip: search done, CODE one step lower (not below 0), RR_RESET high; a flip: CODE - 1 and rewrite as at edge 1 |
| 5, 7, ... 15 | 200, 300, ... 700 | as edge 3                          | as edge 3                                          |
| 16          | 750       | CODE final since edge 15 at the latest       | TM may be lowered after this edge                  |

A flip seen at code 0 ends the search at code 0. The replica controls
(RR_EN, RR_WRITE, DET_CLR, RR_RESET) are gated by TM, so lowering TM in
mid-search stops the disturb and resets the replica at once, and the
controller then returns CODE to 0. Each disturb
lasts a whole clock period, twice the core's write pulse.

### 6.3 When to search again

A code found by a search holds through aging of up to 50 mV, through any fall
of supply or temperature, and through a rise of the supply by up to 0.10 V
together with a rise of the temperature by up to 30 C (section 8). A new
search is required when the supply has risen by more than 0.10 V or the
temperature by more than 30 C since the last one. A search at the highest
supply and temperature of use gives a code that holds at every lower supply
and temperature. On a part that stays powered, a search is also required at
least every 11 months, inside the 0.98 years that the model's aging rate
gives for a fresh part to lose one code step of margin at sf (section 11).

## 7. Trim benefit

The core cell's pull-down is weak enough that full WWL level (code 7) does not
hold an aged, half-selected cell at the half-select corner. The table gives
the half-select noise margin at sf (1.4 V, 85 C, 50 mV shift, 200 mismatch
samples, schematic, the two runs of `make trim_benefit` on commit 2318cbe),
with each sample's core cell at code 7 and at the code that the controller
sets from its own replica row's pick (the pick less one guard step: code 2
in 192 samples, 1 in 4 and 3 in 4).

| Core code  | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Limit 40 mV |
|------------|-----------|------------|---------------------|-------------|
| 7 (forced) | 63.3      | 16.1       | -1.3                | missed      |
| searched   | 153.7     | 16.5       | 87.6                | met         |

## 8. Code window over supply and temperature

A searched code holds where the supply and temperature fall after the search
and loses margin where they rise, because the half-select margin at a fixed
code falls as either rises. The controller therefore takes one guard step off
the replica's pick. The window was set from joint moves at the half-select
corner (`make drift`, sf, schematic, static butterfly, commit 4ff8894): from
every point of a grid of 1.4 to 1.95 V and 0 to 85 C, each mismatch sample
searched fresh (0 mV) and was used aged (50 mV) at 0.05 V and at 0.10 V
higher supply, each 30 C warmer (capped at 1.95 V and 85 C), at its own pick
less the guard step. All 36 moves held. The table gives five of the lowest,
rerun with 200 samples on the same commit, before the replica's reset
device; the first row is the CI row of section 9, run with it.

| Searched    | Used        | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Limit |
|-------------|-------------|-----------|------------|---------------------|-------|
| 1.40 V 55 C | 1.50 V 85 C | 118.6     | 18.7       | 43.7                | 40 mV |
| 1.40 V 27 C | 1.50 V 57 C | 115.8     | 17.7       | 44.9                | 40 mV |
| 1.55 V 55 C | 1.65 V 85 C | 126.8     | 18.0       | 54.9                | 40 mV |
| 1.40 V 85 C | 1.50 V 85 C | 124.1     | 16.8       | 57.0                | 40 mV |
| 1.40 V 0 C  | 1.50 V 30 C | 123.1     | 16.5       | 57.1                | 40 mV |

The worst move, searched at 1.4 V 55 C and used at 1.5 V 85 C, is a CI row
(section 9). Without the guard step the samples of commit 4ff8894 left 24.2 mV there, and
code 6, the pick of a fresh search at 1.4 V 0 C without mismatch, leaves
15.0 mV at 1.45 V 30 C. The window of section 6.3 (0.10 V and 30 C of rise,
together or apart) is the largest rise that was run, and its tightest moves
keep 3.7 and 4.9 mV above the limit. The full record is `doc/drift.md`.

## 9. Electrical characteristics

The figures below come from the CI run of commit 0c14eb7 (`.ci/run` on a clean
clone, 8 cores, six jobs, fixed seeds), which ended in `SIGNOFF PASS` for
both configurations, `signoff/sram.toml` and `signoff/row16.toml`. Rows with
mismatch take 200 samples. The pattern, read, early-write, standby and power
rows simulate the drawn row, extracted with capacitance only, in every row of
the array, with the other blocks as schematics, as the run's report lists
them (`signoff sim` prints them as met on the schematic, which the pending
list records). The model rows come from the failure model, fitted at
each corner to schematic runs of the same bench. The half-select and write
rows give the mean - 4 sigma that the specification limits, with the mean
and sigma in parentheses. Every code is the controller's, one guard step
below its replica's pick.

| Parameter                                        | Conditions                     | Value                  | Limit     | View      |
|--------------------------------------------------|--------------------------------|------------------------|-----------|-----------|
| Pattern errors, fresh                            | tt                             | 0 of 272 bits, code 3  | 0         | extracted |
| Pattern errors, 50 mV shift                      | tt, ss, ff, fs, sf             | 0 at each; codes 2, 6, 0, 6, 3 | 0 | extracted |
| Read access, CLK to Q (read 0 / read 1)          | ss, 1.4 V, 0 C                 | 2.56 / 1.39 ns         | 8 ns      | extracted |
| Half-select SNM, mean - 4 sigma, 50 mV           | tt                             | 151.0 mV (218.2, 16.8) | 40 mV     | schematic |
|                                                  | ss                             | 135.5 mV (199.2, 15.9) | 40 mV     | schematic |
|                                                  | ff                             | 116.3 mV (182.1, 16.5) | 40 mV     | schematic |
|                                                  | fs                             | 214.8 mV (276.3, 15.4) | 40 mV     | schematic |
|                                                  | sf                             | 87.6 mV (153.7, 16.5)  | 40 mV     | schematic |
| Write margin at code 0, mean - 4 sigma, 50 mV    | ss, 1.4 V, 0 C                 | 154.5 mV (243.4, 22.2) | 50 mV     | schematic |
| Search settling                                  | every corner, 0 to 50 mV       | 15 cycles at worst (ff) | 16       | schematic |
| Code rises with aging                            | every corner                   | 0                      | 0         | schematic |
| Standby current                                  | ff, 1.95 V, 85 C               | 4.42 uA                | 10 uA     | extracted |
| Supply power, 20 MHz read and write, 50 mV       | tt, 1.8 V, 27 C                | 0.1325 mW, code 2      | 0.25 mW   | extracted |
| Model against transistors, HS-SNM halfway between two codes' levels, 50 mV | tt, ss, ff, fs, sf | 0.41, 0.14, 0.35, 0.42, 0.34 mV | 15 mV | model |
| Lowest supply of the pattern (stretch)           | tt                             | 1.112 V                | -         | model     |
| 16 kbit yield at 1.4 V (stretch)                 | ss, fs, sf                     | 1, 1, 0.99999997       | -         | model     |
| Controller bench failures                        | RTL, 2,430 cases               | 0                      | 0         | RTL       |
| Controller unknown outputs after start           | RTL, Icarus                    | 0                      | 0         | RTL       |
| Controller route violations                      | stock flow, sky130_fd_sc_hd    | 0                      | 0         | routed layout |
| Controller setup / hold slack, 25 ns, 5 % derate | slow, slow_hot, fast views     | 2.074 / 0.212 ns       | 0 ns      | routed layout |
| Drawn row pattern, alone, 50 mV                  | tt, ss, ff, fs, sf at codes 0 and 7 | 0 errors at each  | 0         | extracted |

The butterfly below is the half-select of the first sf mismatch sample
(hs_snm bench, schematic, CI run of commit 0c14eb7, which the plots were
drawn from by `make plots`), at the code that the controller sets from its
replica's pick (code 2) and with the 50 mV shift on the cell holding 1. Its
SNM is 162.6 mV.

![Half-select butterfly at sf](plots/butterfly.png)

The standby current and the supply power include the controller as its
synthesized netlist on kit cells (52 cells, 602 transistors), which draws
0.006 uA of the standby current and 0.0038 mW of the supply power (the
benches' own prints in the same run), and the standby current includes the
power-on reset (0.072 uA at ff on its own bench). In the power bench the
controller runs the search itself and reaches code 2, as the d_cosim
controller of the pattern and monitor benches does. Both figures are inside
the design's own targets of 5 uA and 0.15 mW. The drawn row's configuration
also passed DRC (the KLayout deck and Magic's full rules) and LVS in the same
run.

The power-on reset was run alone at every corner with the clock stopped, on
a 1 us ramp, a 10 ms ramp and a dip to 0.5 V for 10 us (`por` bench, the same
run), with the following figures. The release level is the supply at which
its delay starts.

| Parameter                                        | Conditions                     | Value                  | Limit     | View      |
|--------------------------------------------------|--------------------------------|------------------------|-----------|-----------|
| Release level                                    | every corner, both ramps and the recovery | 1.081 (ff) to 1.234 V (ss) | 1.0 to 1.35 V | schematic |
| Delay after the release level                    | every corner, both ramps and the recovery | 1.38 (ff) to 5.04 us (ss) | 1 to 10 us | schematic |
| Delay after a 0.5 V dip                          | every corner                   | 1.42 us at least (ff)  | 1 us      | schematic |
| POR_N before release, VDD above 0.6 V            | every corner                   | 0.0069 VDD at most (ss) | 0.1 VDD  | schematic |
| POR_N during a 0.5 V dip                         | every corner                   | below 50 mV            | low       | schematic |
| Supply current, released                         | every corner                   | 0.072 uA at most (ff)  | 0.5 uA    | schematic |

The corner crossings and the re-arm level are in `doc/por.md`.

The project holds its own rows beside the specification's, all met in the
same run, as given in the following table.

| Project row                                      | Conditions                     | Value                  | Limit     | View      |
|--------------------------------------------------|--------------------------------|------------------------|-----------|-----------|
| Joint drift, HS-SNM mean - 4 sigma, searched at 1.4 V 55 C fresh, used at 1.5 V 85 C, 50 mV | sf | 43.7 mV (118.6, 18.7) | 40 mV | schematic |
| Half-select butterfly against DC sweeps of the same points, larger lobe gap, 50 mV, nominal | every corner | 0.17 mV (ss) | 1 mV | schematic |
| Early write under the reset, then a write in the cycle after an aborted search | sf, 1.4 V, 85 C, 50 mV | 0 of 24 bits wrong | 0 | extracted |
| CODE after the reset, before a search / after an aborted search | sf, 50 mV       | 0 / 0 (6 in the search) | 0        | extracted |
| WWL ladder, largest step over the mean step      | every corner                   | 1.147 (ff)             | 1.5       | schematic |
| WWL code 7 below VDD                             | every corner                   | 0 mV                   | 10 mV     | schematic |
| WWL level rises with every code                  | every corner                   | yes                    | yes       | schematic |
| Model HS-SNM mean - 4 sigma over the replica's picks, 50 mV | tt, ss, ff, fs, sf  | 149.5, 137.1, 117.7, 216.1, 88.9 mV | 40 mV | model |
| Model held lobe at its own 4-sigma point against transistors, 50 mV | tt, ss, ff, fs, sf | 0.29, 0.30, 0.09, 0.15, 0.06 mV | 15 mV | model |
| Model mean - 4 sigma less the hs_snm rows' (goals) | tt, ss, ff, fs, sf           | -1.55, +1.58, +1.43, +1.24, +1.39 mV | +/-15 mV | model |
| Drawn row extracted in the deck                  | pattern at every corner, read at ss | 1 at each         | 1         | extracted |
| Read of 1 through a 2 us paused clock, Q         | ff, 1.95 V, 85 C               | 0.99996 VDD            | 0.9 VDD   | schematic |
| Monitor code against the replica's pick less the guard step | every corner, both starts | 0 steps     | 1 step    | schematic |
| Flipped-start search rerun at tight numerics     | every corner, 0 to 50 mV       | same code and steps at each | 0 steps | schematic |
| Code fall from 0 to 50 mV                        | tt, sf                         | 1 step at each         | 1 step    | schematic |
| Write bitline at mid-disturb                     | every corner                   | 0.954 VDD (ss)         | 0.95 VDD  | schematic |
| Replica Q after a rewrite                        | every corner                   | 0.0016 VDD (sf)        | 0.2 VDD   | schematic |
| Pattern and power code against the monitor's     | every corner                   | 0 steps                | 0 steps   | schematic |
| Replica cells at 1 after a 1 us supply ramp, controller in reset | every corner, nominal | 0 | 0 | schematic |
| Replica cells at 1 after the same ramp, hs_snm bench's replica row | sf, 200 samples | 0 in each sample | 0 | schematic |
| Replica Q outside a search, highest              | every corner                   | 0.0000 VDD             | 0.1 VDD   | schematic |
| Code rise from 0 to 50 mV, replica aged in its power-up state | every corner, flipped start | 0 steps      | 0 steps   | schematic |

The search ends at the following codes on the monitor bench, from the flipped
start. The ramp start ends at the same codes, and the tight-numerics rerun of
each flipped-start search ends at the same code with the same steps.

| Corner | 0 mV | 25 mV | 50 mV |
|--------|------|-------|-------|
| tt     | 3    | 3     | 2     |
| ss     | 6    | 6     | 6     |
| ff     | 0    | 0     | 0     |
| fs     | 6    | 6     | 6     |
| sf     | 4    | 3     | 3     |

The same run applied five planted faults, each a patch to a copy of the
project, and each was caught by the row that it aims at, as follows. The
sixth, on RR_RESET, came in a later commit and was caught in the two-core CI
run of commit d36db2d, which gave the same figures for the other five.

| Fault                                               | Caught by        | Figure in the faulted copy       |
|-----------------------------------------------------|------------------|----------------------------------|
| WWL driver's shunt legs at 1.60 um pitch (row16)    | DRC poly.2       | 8 poly spacing errors            |
| Cell's read stack gated by Q in place of QB         | keeper_hold      | Q at -0.0012 VDD (ff)            |
| Core pass gates four times as wide, replica unchanged | model_hs_m4s   | -28.0 mV at ff, three corners below 40 mV |
| A flip at code 0 wraps the code to 7                | logic_bench      | 24,550 failures                  |
| RR_RESET released whenever TM is high (CI run of commit d36db2d, two cores) | logic_bench | 1,783,784 failures |
| Two-phase trip gate fed by the timing lines themselves | tpw_hs_3sigma_sf | -90.2 mV (first 40 samples)   |

## 10. Level-search controller

The controller (`rtl/level_ctrl.sv`) is synthesizable SystemVerilog for
sky130_fd_sc_hd. It holds eleven flip-flops, each cleared by the power-on
reset. Two of them synchronise the reset's release to CLK, so every flop of
the search leaves reset just after the same rising edge, and CODE, the
replica controls and TM_HOLD are gated by the reset as well, so they read
low (RR_RESET high) whatever state the flops woke in. The whole-macro pattern, early-write
and monitor benches run it inside the transient through d_cosim with
Verilator. The leakage and power benches run its synthesized netlist on the
kit's cell transistors (`cells/level_ctrl_gates.spice`, 52 cells, 602
transistors), so their figures include its current.

The controller has the following ports.

| Port      | Dir | Function                                                         |
|-----------|-----|------------------------------------------------------------------|
| clk       | in  | CLK                                                              |
| tm        | in  | TM, sampled on rising edges                                      |
| flip      | in  | the flip detector's output, sampled on rising edges              |
| por_n     | in  | the power-on reset, low in reset                                 |
| code[6:0] | out | thermometer level code, 0 in reset                               |
| rr_en     | out | replica disturb window, falling edge to falling edge             |
| rr_write  | out | replica rewrite and detector clear, in the high phase            |
| det_clr   | out | as rr_write                                                      |
| tm_hold   | out | TM of the previous rising edge, moved at falling edges; blocks the core for the cycle after TM falls |
| rr_reset  | out | holds the replica cells at Q = 0, high in reset and whenever no search runs with TM high |

The self-checking bench compares the RTL with a cycle model written from the
search sequence, on every output at 40 points a clock period, from ten
power-up states. Its cases cover a search ending at every code with the
guard step, a flip at code 0, FLIP rising at the last instant of a disturb,
TM high from power-up, TM dropped before every search edge, the reset's
release at every point of a clock period, a brown-out before every search
edge, TM_HOLD's timing, back-to-back searches and random FLIP sequences. The
reset test in Icarus starts every flop unknown and counts any unknown output
in its start sequences, including TM held high from power-up.

The controller was placed and routed by the kit's stock OpenROAD flow at a
25 ns clock, with a 5 % derate, timed at each Liberty view in its own corner
(`doc/flow.md`). The table gives the figures of the CI run of commit 0c14eb7
(logic and flow benches, `signoff run signoff/sram.toml`).

| Figure                         | Conditions                          | Value      | Limit |
|--------------------------------|-------------------------------------|------------|-------|
| Bench failures                 | 2,430 cases, ten power-up states, 38.6 million output checks | 0 | 0 |
| Unknown outputs after start    | Icarus, 27 start sequences, 2,637 samples | 0    | 0     |
| Route violations               | routed layout                       | 0          | 0     |
| Worst setup slack              | ss_n40C_1v40 (slow)                 | 2.074 ns   | 0 ns  |
| Worst hold slack               | ff_n40C_1v95 (fast)                 | 0.212 ns   | 0 ns  |

The worst setup path ends at the DET_CLR output, within half a period. At
each view the slacks are as follows (the flow's corner report in the same CI
run). The reset pins' recovery
and removal checks are timed too and are listed in `doc/flow.md`.

| View                  | Setup slack (ns) | Hold slack (ns) |
|-----------------------|------------------|-----------------|
| ss_n40C_1v40 (slow)    | 2.074            | 1.233           |
| ss_100C_1v40 (slow_hot) | 3.932           | 1.002           |
| ff_n40C_1v95 (fast)    | 6.694            | 0.212           |

The placed controller holds 83 cells (692 um2) with its taps, port buffers
and clock tree.

## 11. Failure model

The failure model predicts the half-select and write margins, their mismatch
sigma, the code that a mismatched replica row picks, the failure probability
of a bit and the yield of a memory from transistor runs at each corner
(`doc/model.md`). Each of the 16 replica cells trips at its own level and the
replica driver's error is common to the row, so the model's half-select SNM
is a mixture over the codes that the search can end at. The tables give its
figures at a 50 mV shift from the model bench in the CI run of commit
0c14eb7, fitted to static butterflies.

The first table compares the model with transistor butterflies at a level
halfway between the controller's nominal code and the next code up, a point
that no fit run used. The tail columns compare the held lobe at the model's
own 4-sigma point, where every latch threshold and the level are moved.

| Corner | Code | Level (V) | Transistor SNM (mV) | Model SNM (mV) | Error (mV) | Tail, transistor / model (mV) | Tail error (mV) | Limit | View  |
|--------|------|-----------|---------------------|----------------|------------|-------------------------------|-----------------|-------|-------|
| tt     | 2    | 1.6165    | 205.77              | 205.35         | 0.41       | 142.38 / 142.09               | 0.29            | 15 mV | model |
| ss     | 6    | 1.3819    | 188.54              | 188.40         | 0.14       | 125.71 / 126.00               | 0.30            | 15 mV | model |
| ff     | 0    | 1.7195    | 172.98              | 172.62         | 0.35       | 108.31 / 108.22               | 0.09            | 15 mV | model |
| fs     | 6    | 1.3859    | 268.07              | 267.64         | 0.42       | 207.24 / 207.39               | 0.15            | 15 mV | model |
| sf     | 3    | 1.2951    | 128.51              | 128.17         | 0.34       | 65.05 / 64.99                 | 0.06            | 15 mV | model |

The second table sets the model's mean - 4 sigma over its picks against the
hs_snm rows of section 9 (200 samples, schematic). A goal at each corner
holds the two within 15 mV, and the design target is 8 mV.

| Corner | Codes after the guard step      | Model mean - 4 sigma (mV) | hs_snm rows (mV) | Difference (mV) | 16 kbit yield |
|--------|---------------------------------|---------------------------|------------------|-----------------|---------------|
| tt     | 2: 84.5 %, 1: 15.5 %            | 149.50 (220.47, 17.74)    | 151.05           | -1.55           | 1.00000000    |
| ss     | 6: 100 %                        | 137.09 (199.36, 15.57)    | 135.51           | +1.58           | 1.00000000    |
| ff     | 0: 100 %                        | 117.72 (182.06, 16.08)    | 116.29           | +1.43           | 1.00000000    |
| fs     | 6: 100 %                        | 216.05 (276.11, 15.02)    | 214.81           | +1.24           | 1.00000000    |
| sf     | 2: 89.4 %, 1: 10.2 %, 3: 0.4 %, 0: 0.01 % | 88.94 (155.05, 16.53)     | 87.55            | +1.39           | 0.99999997    |

The yield counts 16,384 bits at the corner's supply, with HS-SNM over the
replica's picks and the write at code 0. Where it is printed as 1, its
shortfall is below 1e-14; at sf it is 3e-8.

The lowest supply at which the model's 272-bit macro still reaches a 99 %
pattern yield at typical is 1.112 V, set by the write at code 0. It covers
the cells' half-select and code-0 write tails only. The read sense, the
decoders, the controller and the timing are not in the model. The transistor
pattern at tt with a 50 mV shift, one sample with nominal devices, read all
272 bits right at 1.112 V and at 1.012 V, with the search ending at code 6
(`make vmin_pattern`, schematic with the drawn row extracted in place,
`doc/stress.md`). Those runs start with the power-on reset released, which a
part powered up to 1.012 V never reaches (nor one powered up to 1.112 V at
tt, ss or fs), and no write at code 0 below 1.4 V was simulated. Operation
below 1.4 V is outside the specification.

![Half-select SNM against code, model and transistors](plots/model_hs_code.png)

At tt and sf (above, model and schematic) the half-select SNM falls by 15
to 27 mV a code step and by 45 to 50 mV for 100 mV of shift. The lines are the model, the dots the transistor
butterflies that it was fitted to, and the cross the transistor butterfly at
the controller's code and 50 mV, which the fit did not use.

![Write margin against code](plots/model_write_margin.png)

The write margin at 50 mV (above, model) rises with the code at every
corner. It is lowest at code 0, where fs leaves the least mean - 4 sigma,
145 mV (222.3 mV mean, 19.3 mV sigma).

![Shmoo of supply against code at tt](plots/model_shmoo.png)

The shmoo (above, model) marks the codes that hold both margins at each supply at
tt with a 50 mV shift, and the code that the replica picks there. Below
1.2 V the lowest codes fail the write, and at 1.8 V code 7 fails the
half-select.

Against 1,000 transistor samples (`make model_check` on commit d36db2d,
`doc/model_check.md`, schematic, with the guard step, the static butterfly
and the replica's reset device) the model's means agree within 0.6 mV, each
sample weighted at its own replica's code, and its sigmas are 3 % (HS-SNM at
sf) and 10 % (write margin at ss) low.

The search interval rests on the power law of Low-Voltage Aging-Tolerant SRAM
Designs, section 3.2.1, with an assumed exponent of 1/6 and a shift of 50 mV
after ten years of static stress. At sf one code step of margin is lost to
34.0 mV of shift at the controller's code (3), which such a part reaches
0.98 years after a search when fresh. At fs a step takes 0.70 years, but
that corner keeps 216 mV of mean - 4 sigma at code 6, so the step costs
nothing that the limits judge (`doc/model.md`, section 7).

## 12. Corner crossings

Each block's shortest bench was also run at the crossings that the supply and
temperature ranges allow (`make crossings` on commit f4170aa, 40 mismatch
samples where a row takes 200; the half-select cases again on commit
4ff8894, with the guard step and the static butterfly; both before the
replica's reset device, and not run again with it). The main figures are
given in the table below. The read and pattern runs simulate the extracted row, the rest the
schematic.

| Crossing                    | Read access | HS-SNM mean - 4 sigma | Write margin mean - 4 sigma | Monitor codes 0 / 25 / 50 mV |
|-----------------------------|-------------|-----------------------|-----------------------------|------------------------------|
| ss, 1.4 V 0 C, passives high | 2.54 ns    | 137.9 mV              | 142.4 mV                    | 7 / 7 / 7                    |
| ff, 1.4 V 85 C, passives low | 1.46 ns    | 106.8 mV              | 261.6 mV                    | 7 / 7 / 7                    |
| sf, 1.4 V 85 C              | -           | 91.9 mV               | -                           | 5 / 4 / 4                    |
| fs, 1.4 V 0 C               | -           | -                     | 127.9 mV                    | -                            |
| ff, 1.95 V 85 C, passives high | 0.81 ns  | -                     | -                           | -                            |
| ss, 1.4 V 0 C, passives low | 2.54 ns     | -                     | -                           | -                            |

The pattern at fs, 1.4 V 0 C, 50 mV, read 0 errors of 272 bits at code 7.
Every WWL ladder is monotonic with its largest step at most 1.16 times the
mean, and every keeper case holds Q above 0.9998 VDD. The full record is
`doc/crossings.md`.

## 13. Two-phase write

The two-phase write is a mode beyond the specification, after Low-Voltage
Aging-Tolerant SRAM Designs (Lee Zhao Chuan, 2018), section 3.3.3. With TPW
high, a write raises the selected WWL to the level that CODE sets (phase I)
until the half-selected write bitlines have fallen, then turns off every
shunt leg of the selected row's driver, so the WWL goes to full level (phase
II) for the rest of the CLK-high phase. The selected cells are then written at
full level. A half-selected cell disturbs the write bitline on its 0 side,
which floats from the precharge and falls through the cell's own pass gate
and pull-down, so in phase II it sees full WWL with that line already low.
With TPW low the macro writes in one phase at the searched level (section 5),
and every figure of sections 4 to 12 is for that mode. The level search never
runs in phase II, because TM blocks core accesses.

The mode is selected by one pin, as follows.

| Pin | Dir | Function                                                                               |
|-----|-----|----------------------------------------------------------------------------------------|
| TPW | in  | 1 selects the two-phase write, 0 the single-phase write; changed only while CLK is low |

Two timing columns of core cells (`cells/tpw_column.spice`) stand for the
slowest half-selected bitline. Each is a write-bitline pair with a core
column's load and one cell that holds 0 on its WBL side, on a wordline driven
by a copy of the core's WWL driver at the same code. A skewed inverter on each
timing line reports when the line has fallen, and TRIP rises once both lines
are down. A timing column that never trips leaves the write in phase I for the
whole phase, which is the single-phase write, so that failure is safe.

### 13.1 Trip level

The stress on a half-selected cell in phase II is set by its 0-side bitline
at the trip. The table gives the held lobe of its butterfly at full WWL with
that line held at a fixed level, at sf, 85 C, with a 50 mV shift (`make tpw`,
tpw bench in held mode, schematic). The nominal columns come from sweeps with
nominal devices, and the mean - 4 sigma columns from mismatch runs, with their
sample counts in parentheses. The full sweep is in `doc/tpw.md`.

| 0-side bitline (V) | 1.4 V nominal (mV) | 1.4 V mean - 4 sigma (mV) | 1.95 V nominal (mV) | 1.95 V mean - 4 sigma (mV) |
|--------------------|--------------------|---------------------------|---------------------|----------------------------|
| 0.4                | 533.6              | 470.1 (200)               | 906.8               | 840.1 (200)                |
| 0.6                | 249.2              | 76.5 (40)                 | 853.0               | -                          |
| 0.7                | 101.2              | -                         | 825.0               | -                          |
| 0.8                | 93.0               | 18.7 (40)                 | 793.5               | 732.6 (40)                 |
| 1.0                | 81.7               | -                         | 407.9               | 210.5 (40)                 |
| VDD                | 63.6               | -                         | 0                   | -                          |

The lobe falls over a knee near half the supply (0.5 to 0.7 V at 1.4 V, 0.9
to 1.2 V at 1.95 V), where its sigma rises to about 50 mV. Beyond the knee it
approaches its value under the single-phase stress at full level, 63.6 mV at
1.4 V with the line at VDD. At 1.95 V the aged cell holds no 1 once the line
is at 1.6 V or above. A second phase that started with the line at VDD/2 would leave it at 0.7 V
at 1.4 V, at the foot of the knee, where the nominal lobe is 101.2 mV and 40
samples only 0.1 V higher keep 18.7 mV of mean - 4 sigma, below the 40 mV
limit (and 35.8 mV of mean - 3 sigma, so that run ends with a missed row). The design level is therefore 0.4 V at both supplies, about 0.3 VDD at
1.4 V, which leaves 470.1 mV and 840.1 mV of mean - 4 sigma (200 samples).
The timing lines carry a core column's load, and each trip inverter is skewed
low (a 1.68/0.15 nfet against a 0.42/0.15 pfet). With the delay of the gates
after it, the half-selected line stands well below the 0.4 V level when TRIP
rises (section 13.2). An inverter switching at VDD/2 in its place still left
that line at 0.47 to 0.61 V at 1.95 V and at 0.21 to 0.33 V at 1.4 V (40
samples each at sf 85 C, code 6, tpw bench on a patched copy of the block,
not part of `make tpw`), because the line falls faster than the trip's gates
switch. The plot below shows the nominal curves, the sample means (dots),
mean - 4 sigma (triangles), the 40 mV limit (dashed) and the 0.4 V level
(dotted), all held mode and schematic.

![Held-lobe SNM against the 0-side bitline at sf, 85 C, 50 mV](plots/tpw_sweep.png)

### 13.2 Phase-II half-select

The phase-II half-select margin was run at sf, 85 C, with a 50 mV shift and
phase I at code 6, 200 samples at each supply (`make tpw`, tpw bench in trip
mode on the drawn row extracted in place, with the decoder's gates, the timing
columns and a merged column load as schematics). Each sample runs phase I to
the trip and takes the half-selected cell's butterfly at full WWL with its
0-side line held where it stood at the trip. Code 6 is used because the line
falls fastest there against the trip's fixed gate delays, so it stands
highest at the trip (0.27, 0.30 and 0.31 V at codes 0, 3 and 6 with nominal
devices at 1.95 V). The 1.95 V run has the settings of the CI row
tpw_hs_mean_sf. The results are given below.

| VDD (V) | Samples | Trip, mean / latest (ns) | Line at trip, mean / highest (V) | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Limit | View      |
|---------|---------|--------------------------|----------------------------------|-----------|------------|---------------------|-------|-----------|
| 1.4     | 200     | 2.765 / 2.908            | 0.119 / 0.157                    | 627.6     | 13.7       | 572.7               | 40 mV | extracted |
| 1.95    | 200     | 1.405 / 1.474            | 0.300 / 0.346                    | 933.5     | 15.1       | 873.1               | 40 mV | extracted |

Every sample tripped. With its 0-side line that low the cell can hold only
its own value, so the held lobe spans the whole butterfly, and 1.4 V keeps the
smaller margin of the two supplies.

### 13.3 Start of phase II

The start of phase II was run with nominal devices and a 50 mV shift at every
corner, at 1.4 and 1.95 V, 0 and 85 C, and codes 0 and 6 (`make tpw`, tpw
bench in trip mode, extracted as in section 13.2). The table gives, at each
corner and supply, the latest trip after the CLK edge and the highest 0-side
line at the trip over the four points. The full table is in `doc/tpw.md`.

| Corner | Latest trip, 1.4 V (ns) | Latest trip, 1.95 V (ns) | Highest line, 1.4 V (V) | Highest line, 1.95 V (V) |
|--------|-------------------------|--------------------------|-------------------------|--------------------------|
| tt     | 4.22                    | 1.82                     | 0.217                   | 0.371                    |
| ss     | 5.67                    | 2.17                     | 0.174                   | 0.350                    |
| ff     | 3.22                    | 1.60                     | 0.257                   | 0.403                    |
| fs     | 3.80                    | 1.80                     | 0.330                   | 0.468                    |
| sf     | 5.73                    | 2.00                     | 0.122                   | 0.309                    |

Every point trips before the middle of the write phase at 40 MHz (6.25 ns),
and so before that at 20 MHz (12.5 ns). The latest trip, 5.73 ns at sf
1.4 V 0 C at code 0, is 0.52 ns inside the 40 MHz mark with nominal devices.
The start time was not run with mismatch. At 1.4 V every trip leaves the
half-selected line below the 0.4 V level (0.036 to 0.330 V). At 1.95 V it
reaches 0.468 V (fs, 85 C, code 6), above that level but far below the knee
at that supply, where the nominal lobe is still 880 mV.

The whole macro adds the control block's buffer and leg drivers after TRIP.
Each LEGON line carries the leg gates of 16 rows and the two timing drivers,
0.6 to 1.1 pF, and falls to half supply 0.93 ns after P2 at ss 1.4 V 0 C. In
the first write after the search of the pattern bench (`make tpw`, whole
macro, one nominal sample, extracted), TRIP rose 2.15 ns after the CLK edge
at tt and the selected WWL reached 0.95 VDD 3.06 ns after it, and at sf 1.4 V
85 C (the hammer) 3.53 and 4.86 ns. At codes whose phase-I level is already
above 0.95 VDD (code 6 at ss and fs) the WWL reaches it in phase I.

### 13.4 Write margin at code 0

Phase II writes at full level, and the driver's code-7 level equals VDD at
every corner, so the write margin in phase II is VDD less the cell's flip
voltage. The wm bench prints it beside the code-0 margin from the same 200
samples, writing into the aged state at 1.4 V 0 C with a 50 mV shift
(`make tpw`, wm bench at ss and fs, schematic), as follows.

| Corner | Code 0, mean - 4 sigma (mV) | Full level, mean - 4 sigma (mV) | Limit | View      |
|--------|-----------------------------|---------------------------------|-------|-----------|
| ss     | 154.5 (243.4, 22.2)         | 414.1 (495.3, 20.3)             | 50 mV | schematic |
| fs     | 140.8 (221.2, 20.1)         | 318.2 (397.0, 19.7)             | 50 mV | schematic |

The code-0 figures at ss equal the CI row's of section 9, since the run uses
the same seeds.

### 13.5 The two modes

The two modes compare as follows. A two-phase write runs phase I at the
searched code, so the cell's half-select margin in phase I is that of the
single-phase write, and phase II adds the margin of section 13.2. The
whole-macro figures come from `make tpw` (one nominal sample each, drawn row
extracted, 50 mV shift, runs recorded in `doc/tpw.md` on commits before the
replica's reset device, and not run again with it), unless a CI row is
named.

| Parameter, 50 mV shift                         | Conditions               | Single phase (TPW = 0)                                      | Two phases (TPW = 1)                                  |
|------------------------------------------------|--------------------------|-------------------------------------------------------------|-------------------------------------------------------|
| Half-select SNM, mean - 4 sigma, searched code | sf, 1.4 V, 85 C          | 87.6 mV, hs_snm row, schematic                              | 87.6 mV in phase I, as single phase                   |
| Half-select SNM, mean - 4 sigma, searched code | sf, 1.95 V, 85 C         | 67.1 mV, `make drift`, 40 samples, schematic                | 67.1 mV in phase I, as single phase                   |
| Half-select SNM, mean - 4 sigma, phase II      | sf, 1.4 V, 85 C          | -                                                           | 572.7 mV, 200 samples, extracted                      |
| Half-select SNM, mean - 4 sigma, phase II      | sf, 1.95 V, 85 C         | -                                                           | 873.1 mV, 200 samples, extracted (CI row tpw_hs_mean_sf) |
| Write margin at code 0, mean - 4 sigma         | ss, 1.4 V, 0 C           | 154.5 mV, wm row, schematic                                 | 414.1 mV at full level, schematic                     |
| Write margin at code 0, mean - 4 sigma         | fs, 1.4 V, 0 C           | 140.8 mV, schematic                                         | 318.2 mV at full level, schematic                     |
| First write, CLK edge to the cell at VDD/2     | tt, 1.8 V, 27 C          | 1.039 ns, extracted                                         | 1.044 ns, extracted                                   |
| First write, CLK edge to the cell at VDD/2     | tt, 1.012 V, 27 C        | not run                                                     | 6.41 ns (TRIP at 13.23 ns), extracted                 |
| First write, CLK edge to the cell at VDD/2     | tt, 0.912 V, 27 C        | 16.94 ns, extracted                                         | no trip inside the write phase, no figure             |
| Half-select hammer, 16 writes, row read back   | sf, 1.4 and 1.95 V, 85 C | -                                                           | 0 of 16 bits wrong at each, extracted                 |
| Pattern errors                                 | fs, 1.4 V, 0 C           | 0 of 272 bits, pattern row, extracted                       | 0 of 272 bits, extracted                              |
| Supply power, 20 MHz read and write            | tt, 1.8 V, 27 C          | 0.1325 mW, extracted                                        | 0.2058 mW, extracted                                  |
| Lowest supply of the pattern, model            | tt                       | 1.112 V                                                     | below 1.0 V, the lowest fit supply (slack 36 sigma there) |
| Lowest supply run that the pattern passed      | tt                       | 0.912 V, 0 of 272 bits wrong                                | 1.012 V, 0 of 272 bits wrong                          |

At 1.8 V the first write flips its cell in phase I, 1.0 ns after the edge and
before the trip, so the two modes write in the same time. The second phase
buys margin, not speed: every write ends at full level, where the
write margin at code 0 rises from 154.5 to 414.1 mV at ss, and the
half-selected cells keep more than 570 mV in phase II. At the specification's
corners the single-phase write already meets every row, so the mode gains no
row there. It gains at low supply in the model, whose lowest supply at tt is
set by the write at code 0 below 1.2 V: with every write ending at full level
that limit goes, and the model's lowest supply falls below 1.0 V.

On transistors the gain was not shown. At 0.912 V the single-phase pattern at
tt still read 0 of 272 bits wrong (its first write took 16.9 ns), while in
the two-phase mode TRIP did not rise within the first write's phase, so the
bench stopped on its missing trip time and gave no count. The timing columns'
lines fall too slowly there to trip inside the phase, which leaves the write
in phase I, the single-phase write.

The price of the mode is power. Every two-phase write turns the legs that
the code holds on off and on again, and each LEGON line carries the gates of
16 rows' legs, so at tt (code 2, five legs on) the supply power at 20 MHz rises
from 0.1325 to 0.2058 mW, inside the specification's 0.25 mW for the
single-phase write but above its 0.15 mW design target.

The single-phase figures named by their rows (hs_snm, wm and pattern) come
from the CI run of section 9, with 200 samples where they take mismatch. The
single-phase power of 0.1325 mW is the CI run's (section 9), with the
timing columns in place. The runs below 1.4 V start with the power-on reset released,
which a part powered to those supplies never does (section 6.1).
