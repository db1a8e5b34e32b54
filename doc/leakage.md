# sram16x16 standby leakage

## 1. Standby state

In standby the clock is stopped low, every wordline is low and the bitline
precharge is on. The level code is the one that the controller's flops start
with (7 in the runs below), and with every write wordline low the shunt legs
carry no current. The array holds the checkerboard. The specification's limit is 10 uA for the
whole macro at ff, 1.95 V, 85 C, and the design target is 5 uA, of which 3 uA
is for the 272 cells and 2 uA for the periphery and the controller.

At that corner nearly all of the current is subthreshold leakage of
`pfet_01v8` devices at the minimum length that are off with VDD across them.
An nfet of the same size leaks about a thousandth as much, and the kit's
high-threshold pfets in the standard cells of the control block leak tens of
picoamperes each. The pfet's leakage falls steeply with channel length and
width bin, as the following table shows (kit models, ff, 1.95 V, 85 C, off
with VDD across, and drive at ss, 1.4 V, 0 C with the gate at VSS).

| pfet_01v8 W/L (um) | Leakage (nA) | ss drive (uA) |
|--------------------|--------------|---------------|
| 0.42/0.15          | 3.6          | 24            |
| 0.84/0.15          | 35.0         | 54            |
| 1.68/0.15          | 77.0         | 112           |
| 2.00/0.15          | 89.8         | 133           |
| 1.26/0.18          | 1.9          | 57            |
| 1.68/0.18          | 1.5          | 76            |
| 2.52/0.18          | 1.3          | 113           |

## 2. Whole macro

The leakage bench gives the following standby current at ff, 1.95 V, 85 C.
The periphery is simulated from its schematic and every row of the array is
the extracted `row16`. The first two columns were made with the controller
under d_cosim, which draws no supply current, so its leakage was the kit's
Liberty figure for its synthesized cells. In the last column the controller
is its synthesized netlist on kit cells (`cells/level_ctrl_gates.spice`, 38
cells, 400 transistors) on a supply of its own, and its flops hold the state
that the transient's start gave them.

| Part                             | Before (uA) | After (uA) | Controller on cells (uA) |
|----------------------------------|-------------|------------|--------------------------|
| Macro, simulated                 | 8.405       | 3.966      | 3.952                    |
| Controller                       | 0.178 (Liberty) | 0.178 (Liberty) | 0.004 (simulated) |
| Standby current                  | 8.583       | 4.144      | 3.956                    |

All three figures were made with
`signoff sim signoff/sram.toml leakage --corner ff --out build/leak_ff`, the
first two before and after the pfet lengths of section 4 were changed. The
macro's own figure fell by 14 nA in the last run because the kit buffers that
held the controller's outputs are gone. The kit's cell SPICE leaks about a
fortieth of what its ff_100C_1v95 Liberty states for the same cells at 85 C.

## 3. Split by block and device

The split comes from the same deck rerun with a supply of its own for every
block of `sram16x16`, and with the drain current and voltage of every MOSFET
printed at the end of the transient:
`python3 tools/leakage_split.py build/leak/spec/leakage/ff --out build/leak_split`.
The block supplies added up to the bench's macro figure within 1 nA, which the
held controller outputs of that run drew. The blocks draw the following currents
at ff, 1.95 V, 85 C.

| Block         | Count | Each before (uA) | Each after (uA) | Total before (uA) | Total after (uA) |
|---------------|-------|------------------|-----------------|-------------------|------------------|
| row16         | 16    | 0.2290           | 0.2290          | 3.664             | 3.664            |
| column_io     | 4     | 0.9529           | 0.0320          | 3.812             | 0.128            |
| row_decoder   | 1     | 0.7718           | 0.0160          | 0.772             | 0.016            |
| replica_row   | 1     | 0.1473           | 0.1473          | 0.147             | 0.147            |
| control       | 1     | 0.0078           | 0.0078          | 0.008             | 0.008            |
| flip_detector | 1     | 0.0018           | 0.0018          | 0.002             | 0.002            |
| Macro         |       |                  |                 | 8.404             | 3.965            |

Within the blocks the current is drawn by the devices below, which are off with
at least 0.3 V across them. Each row of the array holds one wwl_driver and one
rwl_driver, and each cell leaks mainly through the pull-up on its low node.

| Block       | Devices                                  | Count | Each (nA) | Total (uA) |
|-------------|------------------------------------------|-------|-----------|------------|
| row16       | wwl_driver pull-up, 2.00/0.15            | 16    | 89.7      | 1.436      |
| row16       | rwl_driver output pfet, 1.80/0.15        | 16    | 81.7      | 1.308      |
| row16       | cell pull-up, 0.42/0.15                  | 256   | 3.6       | 0.917      |
| row16       | every nfet of cells and drivers          |       |           | 0.014      |
| replica_row | wwl_driver pull-up, 2.00/0.15            | 1     | 89.7      | 0.090      |
| replica_row | cell pull-up, 0.42/0.15                  | 16    | 3.6       | 0.057      |
| column_io   | before: sense, Q driver, data pfets, 1.68/0.15 | 40 | 76.9  | 3.076      |
| column_io   | before: read merge and latch pfets, 0.84/0.15 | 20  | 34.9      | 0.697      |
| row_decoder | before: NOR2 and NAND2 pull-ups          | 34    |           | 0.771      |
| column_io   | after: pfets at L = 0.18                 | 60    | 1.5       | 0.090      |
| row_decoder | after: pfets at L = 0.18                 | 34    |           | 0.016      |

The 272 cells draw 0.99 uA, inside their 3 uA share. The wordline drivers
draw 2.83 uA, which is more than the 2 uA share of the periphery and the
controller on their own.

## 4. Reduction

The wide pfets of `column_io` and `row_decoder` that are off in standby with
VDD across them were moved from L = 0.15 to L = 0.18. Where an edge is timed
the width was raised by 1.5, which keeps the drive at ss. The changed devices
are listed below.

| Block       | Devices                                   | Before     | After      |
|-------------|-------------------------------------------|------------|------------|
| column_io   | XSP0A to XSP3B, sense                      | 1.68/0.15  | 2.52/0.18  |
| column_io   | XOP, Q driver                              | 1.68/0.15  | 2.52/0.18  |
| column_io   | XDBP, XDTP, data inverters                 | 1.68/0.15  | 2.52/0.18  |
| column_io   | XRP0 to XRP3, read merge                   | 0.84/0.15  | 1.26/0.18  |
| column_io   | XTP, latch transfer gate                   | 0.84/0.15  | 1.26/0.18  |
| row_decoder | NOR2 XPA, XPB                              | 1.68/0.15  | 2.52/0.18  |
| row_decoder | NAND2 XPA, XPB                             | 1.26/0.15  | 1.26/0.18  |

The write-bitline precharge devices stay 5.04/0.15, because they are sized
for the monitor's bitline level, and they are on in standby. The 0.42/0.15
latch pfets of `column_io` leak 3.6 nA each and are left as they are.

The longer sense pfets have a higher threshold, so the sense trips lower, at
0.50 to 0.61 VDD over the corners instead of 0.54 to 0.66 VDD (DC transfer of
the sense alone, kit models).

## 5. Effect on other figures

The following benches were run before and after the change, on the schematic.

| Bench  | Corner            | Before          | After           | Limit         |
|--------|-------------------|-----------------|-----------------|---------------|
| read   | ss, 1.4 V, 0 C    | 2.491 ns        | 3.077 ns        | at most 8 ns  |
| keeper | ff, 1.95 V, 85 C  | 0.99997 VDD     | 0.99996 VDD     | at least 0.9  |

The read bench's transient takes steps of about 0.6 ns through the read, so
its access time moves in steps of that order. The bench's deck was therefore
rerun with a step limit of 0.05 ns (`tran 0.01n 250n 0 0.05n`), which gives the
following read-0 delays from the clock edge to each node at VDD/2, at ss,
1.4 V, 0 C.

| Node reached        | Before (ns) | After (ns) |
|---------------------|-------------|------------|
| RPH                 | 0.542       | 0.542      |
| REN15               | 0.808       | 0.853      |
| RWL15               | 1.140       | 1.187      |
| RBL1                | 1.627       | 1.681      |
| SO1                 | 1.844       | 1.958      |
| Q0 (access)         | 2.357       | 2.532      |

The decoder costs about 0.05 ns more, the sense about 0.06 ns, and the read
merge, Q latch and Q driver together about 0.06 ns. The pattern, monitor, power,
wm and hs_snm benches were not run after the change. The pattern and power
benches include `column_io` and `row_decoder`, and the monitor and wm benches
include `column_io`. The hs_snm bench includes neither.

## 6. Remaining current

The remaining 4.14 uA is set by parts that were not changed. The wordline
drivers (2.83 uA) are in `wwl_driver` and `rwl_driver`, which are drawn in
`row16` and sized for the trim, and the cells (0.99 uA) are in `bitcell8t`
and `replica_cell`. The same change of length on the driver pull-ups would
take about 2.7 uA more off, but it is a change of the drawn row, and the
`wwl_driver` pull-up also sets every level of the trim.
