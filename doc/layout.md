# Drawn core row

## 1. Floor plan

The core row `row16` is drawn by `layout/row16.py` with gdstk and built into
`build/gds/row16.gds` by `make gds`. The GDS is never committed. The sixteen
8T cells are placed in mirrored pairs. The two cells of a pair share the VSS
contacts of the read port and of the first write half, and the VDD contact of
the first pull-up, on the pair's axis. Neighbouring pairs share the VSS and
VDD contacts of the second half at their common edge. The WWL and RWL buffers
follow the last cell, and the seven shunt legs of the WWL driver stand beside
them in one orientation at one pitch, with their drains under the WWL rail and
their sources taken down to one substrate tap strip. A floating poly gate at
each end of the legs gives the outer legs the same neighbours as the inner
ones.

The dimensions are given in the table below.

| Quantity                                  | Value            |
|-------------------------------------------|------------------|
| Cell pitch along the row                  | 2.80 um          |
| Cell height                               | 6.85 um          |
| Cell area                                 | 19.2 um2         |
| Sixteen cells                             | 44.8 um x 6.85 um |
| Row with buffers and legs (bounding box)  | 69.5 um x 11.3 um |
| Row area (signoff `row16.area_um2`)       | 785 um2          |

## 2. Cell

Each cell holds four diffusion strips along the row. From the bottom they are
the read port (VSS, RD, RS, RA, RBL), the first write half (VSS, PD0, Q, PG0,
WBL), the two pull-ups in the n-well band, and the second write half (WBLB,
PG1, QB, PD1, VSS). The gate of PD0, PU0 and RD is one poly line, as is the
gate of PD1 and PU1, and the write wordline is one poly line through both pass
gates. Q and QB cross over in local interconnect in the gaps on either side of
the well band.

Metal 1 carries the rails across the row and metal 2 the bitlines across the
cell. The table below gives their places within a cell.

| Net       | Layer  | Place                                         |
|-----------|--------|-----------------------------------------------|
| RWL       | met1   | rail, 0.20 to 0.50 um                         |
| VSS       | met1   | rails, 1.84 to 2.14 um and 6.40 to 6.70 um     |
| VDD       | met1   | rail over the pull-ups, 3.86 to 4.16 um        |
| WWL       | met1   | rail, 5.885 to 6.185 um                       |
| WBLB      | met2   | 1.165 um from the pair axis, 0.30 um wide      |
| WBL       | met2   | 1.645 um from the pair axis, 0.30 um wide      |
| RBL       | met2   | 2.20 um from the pair axis, 0.30 um wide       |
| Q, QB     | met1   | pads on the local-interconnect crossovers      |

Every port of row16 is labelled in the top cell: the bitlines on metal 2, and
the rails, Q, QB, WEN, REN and LEGON0 to LEGON6 on metal 1. Each cell has an
n-tap beside its pull-ups. P-taps sit at every pair edge under the read port
and on every pair axis above the second write half, because Magic's latch-up
reach does not cross the n-well band. The two VSS rails and the legs' tap
strip are joined by a metal-2 strap between the buffers and the legs.

## 3. Verification

`signoff run signoff/row16.toml -j 2` checks the row. It found no DRC error in
the kit's KLayout deck or in Magic's full rules, and netgen matched 143
devices and 93 ports. The `row` bench (`benches/row.py`) simulates the
extracted row (capacitance only) with the column I/O of the macro on its
bitlines, the other fifteen rows of each column as off kit devices and the
array's wire estimate, and its inputs through kit inverters. Every cell starts
in the inverse of the value written to it and is aged by 50 mV for that value.
A checkerboard is written word by word, so each write half-selects the other
twelve cells, and read back through the RWL buffer and the column I/O. The
inverse is then written and read in a second run.

The results of that run, from the extracted layout, are given below. The WWL
level is the highest WWL voltage of the first write.

| Corner             | Code | WWL level | Bit errors |
|--------------------|------|-----------|------------|
| tt, 1.8 V, 27 C    | 0    | 1.530 V   | 0 of 32    |
| tt, 1.8 V, 27 C    | 7    | 1.820 V   | 0 of 32    |
| ss, 1.4 V, 0 C     | 0    | 1.152 V   | 0 of 32    |
| ss, 1.4 V, 0 C     | 7    | 1.413 V   | 0 of 32    |
| ff, 1.95 V, 85 C   | 0    | 1.705 V   | 0 of 32    |
| ff, 1.95 V, 85 C   | 7    | 1.957 V   | 0 of 32    |
| fs, 1.4 V, 0 C     | 0    | 1.226 V   | 0 of 32    |
| fs, 1.4 V, 0 C     | 7    | 1.419 V   | 0 of 32    |
| sf, 1.4 V, 85 C    | 0    | 1.206 V   | 0 of 32    |
| sf, 1.4 V, 85 C    | 7    | 1.413 V   | 0 of 32    |

The fs and sf rows are the row's write and half-select stress points, code 0
writing into aged cells at fs and code 7 half-selecting them at sf. They come
from the CI run of commit 779642b, which runs the row's configuration at all
five corners (215 s of CPU, the ten row benches 201 s); the tt, ss and ff
rows are those of the first run, and that CI run gave levels within 1 mV and the same
errors there. The first run took 191 s of CPU on two cores (103 s wall), of
which the six row benches took 177 s. The planted layout fault (the shunt legs packed at
1.60 um instead of 1.80 um) was caught by DRC (poly.2).

The pictures `doc/plots/row16_layout.png` and `doc/plots/row16_layout_pair.png`
show the drawn row and its first pair of cells.

## 4. The row in the macro

The macro configuration `signoff/sram.toml` lists row16 with its layout, so
every row of the array is the extracted row. The array's estimated wire loads
(14 fF on each wordline and 13 fF on each bitline) are gone, because each
drawn row carries its own wordlines and its share of every bitline. The
extraction gives about 21 fF on WWL, 11 fF on RWL and 1.6 to 1.9 fF of each
bitline a row. With the extracted row in place, a read at ss 1.4 V 0 C
took 2.49 ns from the clock edge (`signoff sim signoff/sram.toml read --corner
ss`), and the pattern at tt with the 50 mV shift ended at code 3 with no error
in 272 bits (`signoff sim signoff/sram.toml pattern --corner tt --at
dvt_age=0.05`, 1108 s of CPU). Both runs used the row as drawn before the
floating poly at the ends of the legs was added. The other corners of the
pattern and the whole macro run were not run here.
