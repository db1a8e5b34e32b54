# sram16x16 power-on reset

## 1. Design

The power-on reset `por` (`cells/por.spice`) holds POR_N low from power-up
until the supply has passed its release level and a delay has run, and again
after the supply has dropped out. POR_N resets the level-search controller to
code 0, which meets every row of the specification without a search.

| Pin   | Dir | Function                                                       |
|-------|-----|----------------------------------------------------------------|
| POR_N | out | low in reset, high once released; full swing, drives a few kit gate inputs |
| VDD   | -   | supply, 0 to 1.95 V                                            |
| VSS   | -   | ground                                                         |

While the reset is asserted (internal node `rst` high) a divider of five
unit `res_high_po` resistors puts 3/5 of VDD on the gate of an lvt nfet
loaded by a 60 kOhm resistor. The nfet sinks about 10 uA at the trip, near
the density where its gate voltage moves least with temperature, so the
release level is its Vgs over 0.6 and depends on one threshold voltage, not
on a bias current. When the supply passes that level the supply-low flag
`low` falls and a resistor-set current (30 to 80 nA at 1.4 V) charges a
135 fF MIM capacitor (`dly`) to the upper level of a Schmitt trigger, which
ends the reset. The level is
set by a voltage comparison: on a slow ramp nothing charges `dly` before the
flag falls, and the full delay runs after it. The comparator, the divider and
the delay current are switched off by the reset itself, a few gate delays
after the flag has been held off, so that the release cannot re-trigger.

Released, the reset keeps only a self-cascode bias of about 13 nA a branch
running, which holds `dly` high through a mirror. A sentinel node `sense` is pulled up by the bias
through two standard-threshold pfets and down by a fifth of it. When the
supply falls below 0.63 to 0.91 V the pfets stop passing the bias, `sense`
falls and `dly` is emptied, which asserts the reset again. The sentinel is
armed only after release, so the bias core's start-up overshoot cannot reach
it. The devices that must act at 0.5 V are lvt pfets of at least 1 um length
and lvt nfets of at least 0.5 um, because a 0.42/0.15 um lvt nfet carries
only 3 nA at 0.5 V, ss, 0 C, and a 0.42/0.35 um lvt pfet leaks 370 nA at ff,
1.95 V, 85 C.

## 2. Release level and delay

The bench `por` (`benches/por.sp`) runs the reset alone with the clock
stopped, POR_N loaded by 10 fF and a `sky130_fd_sc_hd__inv_1` input on a
supply of its own. It ramps VDD from 0 V to the corner's supply in 1 us and
in 10 ms, and after a 1 us ramp it dips VDD to 0.5 V for 10 us with 1 us
edges. The release level is the supply at which the delay starts (the last
fall of `low`), and the delay runs from there to POR_N at half the supply.
Every figure in this record is from the schematic.

The following figures at the locked corners were made by
`signoff sim signoff/sram.toml por --corner C --out build/por_work/final_C`.

| Corner           | Level, 1 us (V) | Level, 10 ms (V) | Level after dip (V) | Delay, 1 us (us) | Delay, 10 ms (us) | Delay after dip (us) |
|------------------|-----------------|------------------|---------------------|------------------|-------------------|----------------------|
| tt, 1.8 V, 27 C  | 1.172           | 1.150            | 1.169               | 2.17             | 3.14              | 2.20                 |
| ss, 1.4 V, 0 C   | 1.234           | 1.207            | 1.228               | 4.15             | 5.04              | 4.16                 |
| ff, 1.95 V, 85 C | 1.094           | 1.081            | 1.093               | 1.38             | 1.78              | 1.42                 |
| fs, 1.4 V, 0 C   | 1.213           | 1.197            | 1.205               | 2.38             | 2.67              | 2.46                 |
| sf, 1.4 V, 85 C  | 1.109           | 1.088            | 1.102               | 2.64             | 3.39              | 2.68                 |

The release level lies between 1.081 and 1.234 V against the specification's
1.0 to 1.35 V, and the delay between 1.38 and 5.04 us against at least 1 us.
The design aims at about 2 us and allows at most 10 us. A 1 us ramp raises
the level by about 20 mV over a 10 ms ramp. Ramps of 10 us, 100 us and 1 ms,
run on the same cell with a scratch deck at the locked corners, gave levels
between the two.

Each process was also run at the other end of 0 to 85 C, with
`signoff sim signoff/sram.toml por --corner C --at temp=T --out build/por_work/final_C_T`.
These runs are not in CI.

| Crossing         | Level, 1 us (V) | Level, 10 ms (V) | Level after dip (V) | Delay, shortest (us) | Delay, longest (us) |
|------------------|-----------------|------------------|---------------------|----------------------|---------------------|
| tt, 1.8 V, 0 C   | 1.190           | 1.168            | 1.186               | 2.21                 | 3.18                |
| tt, 1.8 V, 85 C  | 1.127           | 1.111            | 1.128               | 2.07                 | 2.76                |
| ss, 1.4 V, 85 C  | 1.172           | 1.150            | 1.165               | 3.69                 | 4.43                |
| ff, 1.95 V, 0 C  | 1.152           | 1.137            | 1.151               | 1.47                 | 2.14                |
| fs, 1.4 V, 85 C  | 1.144           | 1.134            | 1.144               | 2.15                 | 2.43                |
| sf, 1.4 V, 0 C   | 1.163           | 1.140            | 1.160               | 3.13                 | 4.39                |

The corner crossings of `make crossings` add fast transistors at low supply
and each passive corner against the other transistor extreme. They were made
by `signoff sim tools/crossings.toml por --corner C --out build/lead/por_C`
and are not in CI.

| Crossing                          | Level, 1 us (V) | Level, 10 ms (V) | Level after dip (V) | Delay, shortest (us) | Delay, longest (us) | Current (nA) |
|-----------------------------------|-----------------|------------------|---------------------|----------------------|---------------------|--------------|
| ff, 1.4 V, 85 C                   | 1.093           | 1.081            | 1.088               | 1.56                 | 1.69                | 65           |
| ff, 1.95 V, 85 C, passives high   | 1.027           | 1.007            | 1.020               | 2.18                 | 2.95                | 72           |
| ss, 1.4 V, 0 C, passives low      | 1.296           | 1.278            | 1.296               | 2.61                 | 2.72                | 45           |

High resistors against fast transistors put the release level 7 mV above
the specification's 1.0 V, the smallest margin of any run. The level follows
the lvt nfet's threshold over the divider's ratio, and the high resistor
corner lowers the comparator's load current, so the nfet trips at a lower
gate voltage.

## 3. Low output before release

POR_N must stay below 10 % of VDD from about 0.6 V until release. The bench
takes the largest POR_N over VDD from the moment VDD passes 0.6 V to 50 ns
before release, on both ramps and on the recovery from the dip. It was at
most 0.0069 at the locked corners (ss) and 0.040 at the crossings (sf, 0 C).
After release POR_N was at VDD to within 0.1 %.

## 4. Brown-out

During the dip POR_N fell below 50 mV within 0.3 to 2.5 us of VDD reaching
0.5 V (a scratch deck at the locked corners and the crossings), and the
bench finds it below 50 mV for the last 5 us of the dip at every corner and
crossing. On the recovery the reset holds POR_N low until
the release level and runs the full delay again (table of section 2).

The level at which a released reset re-arms comes from a fourth run of the
bench, a fall from the corner's supply to 0.3 V in 300 us. It is the supply
at which POR_N falls below half of it.

| Corner or crossing | Re-arm level (V) |
|--------------------|------------------|
| tt, 27 C           | 0.785            |
| tt, 0 C / 85 C     | 0.844 / 0.654    |
| ss, 0 C / 85 C     | 0.860 / 0.660    |
| ff, 85 C / 0 C     | 0.644 / 0.828    |
| fs, 0 C / 85 C     | 0.783 / 0.625    |
| sf, 85 C / 0 C     | 0.725 / 0.910    |

The re-arm level stays below the release level at every corner, so a
released reset does not chatter on a supply that sags a little, and above
0.5 V with 0.12 V to spare. A supply that sags to between the two levels and
recovers leaves the reset released.

## 5. Supply current

Released, the reset draws the bias core's three branches, the sentinel's
drain and leakage. The bench averages the supply current 50 to 60 us after a
1 us ramp.

| Corner or crossing              | Current (nA) |
|---------------------------------|--------------|
| ff, 1.95 V, 85 C                | 72           |
| tt, 1.8 V, 27 C                 | 48           |
| ss, fs and sf, locked points    | 44 to 52     |
| fs, 1.4 V, 85 C                 | 104          |
| other crossings                 | 37 to 55     |

The specification's standby row counts this current inside the macro. In
reset the divider, the comparator's load and the delay reference draw tens of
microamperes (14 to 23 uA at 1.0 V before the release level, 38 to 88 uA at
the corner's supply during the delay, tt, ss and ff), for the length of the
ramp and the delay only.

## 6. Initial states for macro decks

A macro deck that starts at full supply sets the reset's internal nodes with
`.ic`. For the released state, with VDD at the deck's supply:

| Node                                  | Value       |
|---------------------------------------|-------------|
| rst, rst_d, low, sense_b, start       | 0           |
| rst_b, low_b, dly, sense, POR_N       | VDD         |
| pbias                                 | VDD - 0.45  |
| nbias                                 | 0.55        |
| refg                                  | 0.77        |
| refx                                  | 0.09        |

With these values the reset stayed released for 20 us at every locked corner
and at tt and ff at 1.4 V. The settled bias nodes range from VDD - 0.28 to
VDD - 0.60 (pbias), 0.48 to 0.61 V (nbias) and 0.71 to 0.83 V (refg) over the
locked corners.

To start in reset with the delay about to end, set rst, rst_d, low_b and
sense to VDD, rst_b, low, sense_b, start and POR_N to 0, the bias nodes as
above, and dly to the value below. At 1.4 V POR_N then rises 148 to 153 ns
after the start of the transient. The value depends on the corner because the
Schmitt trigger's upper level moves from 0.90 to 1.07 V.

| Corner at 1.4 V | dly (V) |
|-----------------|---------|
| tt, 27 C        | 0.930   |
| ss, 0 C         | 0.983   |
| ff, 85 C        | 0.873   |
| fs, 0 C         | 1.000   |
| sf, 85 C        | 0.855   |

## 7. Not covered

The reset has been run only from its schematic, at the corners' nominal
devices, without mismatch samples and without layout. The macro netlist and
the leakage and power benches do not yet contain it, so the standby row does
not yet include its current. The `.ic` values of section 6 were checked with
a scratch deck of the reset alone, not in a macro deck.
