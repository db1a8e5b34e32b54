# Standby leakage in minimum-length pfets

## Symptom
The leakage bench gave 8.58 uA at ff, 1.95 V, 85 C (schematic, extracted
row16 in the array), inside the 10 uA limit but well over the 5 uA design
target.

## Cause
A `pfet_01v8` at L = 0.15 leaks about 45 nA per um of width at that corner,
and every block had wide pfets at the minimum length that are off in standby
with VDD across them. The sense inverters, Q drivers, data inverters and read
merge of `column_io` drew 3.81 uA, the decoder's NOR2 and NAND2 pull-ups
0.77 uA, and the wordline driver pull-ups of the rows 2.83 uA. The 272 cells
drew only 0.99 uA.

## Fix
The off pfets of `column_io` and `row_decoder` have L = 0.18, where the same
device leaks 1.3 to 1.9 nA, and are 1.5 times wider where an edge is timed.
The bench gives 4.14 uA. The driver pull-ups in `wwl_driver` and `rwl_driver`
were left at L = 0.15, because those blocks are drawn in `row16`.
