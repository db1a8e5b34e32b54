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
| TM        | in  | 1 runs the level search; core accesses are blocked while high   |
| CODE[6:0] | out | thermometer WWL code, all ones (code 7) is full supply          |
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

## 4. Operation

A read raises the selected row's read wordline in the CLK-high phase. Each
read bitline is sensed by a skewed inverter, the column group's bit passes the
read multiplexer, and the Q latch is transparent for the rest of the phase. A
half keeper holds every undischarged read bitline, so a read of 1 survives a
paused clock.

A write drives the selected column of each bit and raises the selected WWL to
the level that CODE sets, for the CLK-high phase. The other columns float at
their precharge level.

## 5. Level search (test mode)

The code is unknown at power-up, and at the half-select corner code 7 does not
protect an aged cell. The tester therefore runs one search after power-up,
before the first write, with the following procedure.

1. Hold TM low for at least one rising edge of CLK. The controller has no
   reset, and a search starts only after it has seen TM low.
2. Raise TM and keep CLK running at 20 MHz for 16 cycles. The search starts on
   the first rising edge that sees TM high, at code 7.
3. Read CODE[6:0] after the 16th cycle and lower TM. CODE holds its value
   until the next search.
4. Only then write the memory.

| Edge      | Action                                                                 |
|-----------|------------------------------------------------------------------------|
| 1         | code 7, replica rewritten to 0 at full level, detector cleared          |
| 3, 5, ... | no flip: done. Flip at code > 0: code - 1, rewrite, disturb again       |
| any       | a flip at code 0 ends the search at code 0                              |

Each disturb lasts from one falling edge to the next with the write-bitline
precharge held on. The code is final by edge 15.

A code found by a search holds through aging of up to 50 mV and through any
fall of supply or temperature. A new search is required when the supply has
risen by more than 0.05 V or the temperature by more than 30 C since the last
one. A search at the highest supply and temperature of use gives a code that
holds at every lower supply and temperature. A search is also run at every
power-up, because the controller has no reset, and at least every two years
on a part that stays powered, the time that the model's aging rate gives for
a fresh part to lose one code step of margin at sf (section 10). Section 7
gives the figures.

## 6. Trim benefit

The core cell's pull-down is weak enough that full WWL level (code 7) does not
hold an aged, half-selected cell at the half-select corner. The table gives
the half-select noise margin at sf (1.4 V, 85 C, 50 mV shift, 200 mismatch
samples, schematic, `make trim_benefit`), with each sample's core cell at code
7 and at the code that its own replica row picked (codes 2 to 4).

| Core code | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Limit 40 mV |
|-----------|-----------|------------|---------------------|-------------|
| 7 (forced) | 72.0     | 16.2       | 7.2                 | missed      |
| picked    | 146.1     | 16.2       | 81.2                | met         |

## 7. Code window over supply and temperature

A searched code holds where the supply and temperature fall after the search
and fails where they rise, because the half-select margin at a fixed code
falls as either rises. The drift run (`make drift`, sf, 50 mV shift, 40
mismatch samples a point, schematic) gives the highest code that holds
(mean - 4 sigma of at least 40 mV) at each point of the grid, in the table
below. The replica's pick at 50 mV is given beside it.

| Supply (V) | 0 C   | 27 C  | 55 C  | 85 C  |
|------------|-------|-------|-------|-------|
| 1.40       | 6 / 5 | 6 / 5 | 5 / 4 | 5 / 4 |
| 1.55       | 5 / 3 | 5 / 3 | 4 / 2 | 4 / 2 |
| 1.70       | 4 / 2 | 4 / 2 | 3 / 1 | 2 / 0 |
| 1.85       | 4 / 2 | 3 / 1 | 2 / 0 | 1 / 0 |
| 1.95       | 3 / 1 | 3 / 0 | 2 / 0 | 1 / 0 |

The code searched at 0 mV holds at 50 mV at every point, with 49.8 mV of
mean - 4 sigma at the tightest (1.4 V 85 C), so aging up to 50 mV needs no new
search. The re-search rule of section 5 follows from the rises. A supply rise
of 0.05 V is the confirmed limit at 1.4 V 85 C (40.4 mV at 1.45 V, 31.3 mV at
1.5 V for code 5), so the bound leaves no margin there. The full record is
`doc/drift.md`.

## 8. Electrical characteristics

The figures below come from the CI run of commit f4170aa (`.ci/run` on a clean
clone, `signoff run` of both configurations, fixed seeds). Rows with mismatch
take 200 samples. The pattern and read rows simulate the drawn row, extracted
with capacitance only, in every row of the array.

| Parameter                                        | Conditions                     | Value                  | Limit     | View      |
|--------------------------------------------------|--------------------------------|------------------------|-----------|-----------|
| Pattern errors, fresh                            | tt                             | 0 of 272 bits, code 4  | 0         | extracted |
| Pattern errors, 50 mV shift                      | tt, ss, ff, fs, sf             | 0 at each              | 0         | extracted |
| Read access, CLK to Q (read 0 / read 1)          | ss, 1.4 V, 0 C                 | 2.54 / 1.37 ns         | 8 ns      | extracted |
| Half-select SNM, mean - 4 sigma, 50 mV           | tt                             | 129.3 mV (197.8, 17.1) | 40 mV     | schematic |
|                                                  | ss                             | 139.4 mV (201.1, 15.4) | 40 mV     | schematic |
|                                                  | ff                             | 117.3 mV (183.9, 16.7) | 40 mV     | schematic |
|                                                  | fs                             | 203.1 mV (265.0, 15.5) | 40 mV     | schematic |
|                                                  | sf                             | 80.7 mV (145.7, 16.2)  | 40 mV     | schematic |
| Write margin at code 0, mean - 4 sigma, 50 mV    | ss, 1.4 V, 0 C                 | 154.5 mV (243.4, 22.2) | 50 mV     | schematic |
| Search settling                                  | every corner                   | 15 cycles at worst (ff) | 16       | schematic |
| Code rises with aging                            | every corner                   | 0                      | 0         | schematic |
| Standby current                                  | ff, 1.95 V, 85 C               | 3.96 uA                | 10 uA     | schematic |
| Supply power, 20 MHz read and write              | tt, 1.8 V, 27 C                | 0.123 mW               | 0.25 mW   | schematic |

The half-select figures give the mean and sigma in parentheses. The standby
current and the supply power include the controller as its synthesized
netlist on kit cells (38 cells, 400 transistors), which draws 0.004 uA of the
standby current and 0.0024 mW of the supply power. In the power bench it runs
the search itself and reaches code 3, as the d_cosim controller does. Both
figures are inside the design's own targets of 5 uA and 0.15 mW. They come
from `signoff sim signoff/sram.toml leakage --corner ff` and
`signoff sim signoff/sram.toml power --corner tt` outside CI. The other rows
come from the CI run.

The controller meets its timing after the stock OpenROAD flow at 25 ns with a
5 % derate: 3.94 ns of setup slack (ss, 1.4 V, -40 C) and 0.29 ns of hold
slack (ff, 1.95 V, -40 C) on the routed layout, with no route violation.
`doc/flow.md` gives the corners and the run.

The search ends at the following codes on the monitor bench, from the flipped
start. The ramp start ends at the same codes, and the tight-numerics rerun of
each flipped-start search ends at the same code.

| Corner | 0 mV | 25 mV | 50 mV |
|--------|------|-------|-------|
| tt     | 4    | 4     | 3     |
| ss     | 7    | 7     | 7     |
| ff     | 1    | 0     | 0     |
| fs     | 7    | 7     | 7     |
| sf     | 5    | 4     | 4     |

## 9. Corner crossings

Each block's shortest bench was also run at the crossings that the supply and
temperature ranges allow (`make crossings` on commit f4170aa, 40 mismatch
samples where a row takes 200). The main figures are given in the table
below. The read and pattern runs simulate the extracted row, the rest the
schematic.

| Crossing                    | Read access | HS-SNM mean - 4 sigma | Write margin mean - 4 sigma | Monitor codes 0 / 25 / 50 mV |
|-----------------------------|-------------|-----------------------|-----------------------------|------------------------------|
| ss, 1.4 V 0 C, passives high | 2.54 ns    | 144.0 mV              | 142.4 mV                    | 7 / 7 / 7                    |
| ff, 1.4 V 85 C, passives low | 1.46 ns    | 93.3 mV               | 261.6 mV                    | 7 / 7 / 7                    |
| sf, 1.4 V 85 C              | -           | 84.7 mV               | -                           | 5 / 4 / 4                    |
| fs, 1.4 V 0 C               | -           | -                     | 127.9 mV                    | -                            |
| ff, 1.95 V 85 C, passives high | 0.81 ns  | -                     | -                           | -                            |
| ss, 1.4 V 0 C, passives low | 2.54 ns     | -                     | -                           | -                            |

The pattern at fs, 1.4 V 0 C, 50 mV, read 0 errors of 272 bits at code 7.
Every WWL ladder is monotonic with its largest step at most 1.16 times the
mean, and every keeper case holds Q above 0.9998 VDD. The full record is
`doc/crossings.md`.

## 10. Failure model

The failure model predicts the half-select and write margins, their mismatch
sigma, the failure probability of a bit and the yield of a memory from
transistor runs at each corner (`doc/model.md`). The table gives its figures
at a 50 mV shift from `signoff sim` runs of the model bench on commit 795b951.
The transistor SNM is the butterfly at the replica's pick with nominal
devices, a point that the model's fit did not use.

| Corner | Code | Transistor SNM (mV) | Model SNM (mV) | Error (mV) | Limit | 16 kbit yield | View  |
|--------|------|---------------------|----------------|------------|-------|---------------|-------|
| tt     | 3    | 196.29              | 195.70         | 0.59       | 15 mV | 1.00000000    | model |
| ss     | 7    | 200.71              | 200.99         | 0.29       | 15 mV | 1.00000000    | model |
| ff     | 0    | 183.63              | 183.65         | 0.01       | 15 mV | 1.00000000    | model |
| fs     | 7    | 264.81              | 264.87         | 0.06       | 15 mV | 1.00000000    | model |
| sf     | 4    | 128.08              | 127.88         | 0.20       | 15 mV | 0.99990934    | model |

The yield counts 16,384 bits at the corner's supply, with HS-SNM at the
nominal pick and the write at code 0. At sf it is set by the half-select
case. The lowest supply at which the model's 272-bit macro still reaches a
99 % pattern yield at typical is 1.112 V, set by the write at code 0.

Against 1,000 transistor samples (`make model_check`, `doc/model_check.md`)
the model's means agree within 0.4 mV and its sigmas are 8 % (HS-SNM at sf)
and 10 % (write margin at ss) low. The model takes the replica's pick with
nominal devices, while most mismatch samples at sf pick one code lower, so
its sf figures are conservative by about one step.

The search interval rests on the power law of Low-Voltage Aging-Tolerant SRAM
Designs, section 3.2.1, with an assumed exponent of 1/6 and a shift of 50 mV
after ten years of static stress. At sf one code step of margin is lost to
38 mV of shift, which such a part reaches 2.0 years after a search when
fresh.

