# ----------------------------------------------------------------------------
# pattern.py   Whole-macro search, then checkerboard or write hammer
# ----------------------------------------------------------------------------
"""Prints errors, bits and code of one run of the pattern bench, and the
second phase's timing where the run writes in the two-phase mode."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import macro  # noqa: E402
from macro import Cycle  # noqa: E402

PERIOD_NS = 50.0
SEARCH_CYCLES = 17
STIMULI = ("checkerboard", "hammer")
BITS = {"checkerboard": 272, "hammer": 16}

# Hammer: 16 writes to one word, alternating, with the row's other three
# words written first. Each bit position of the three holds both values, so
# every column group has a half-selected 0 and 1 through the hammer.
HAMMER_ROW = 15
HAMMER_GROUP = 0
HAMMER_WRITES = 16
HAMMER_DATA = (0xA, 0x5)
HAMMER_OTHERS = {1: 0x6, 2: 0x9, 3: 0x3}
# The phase-II full level: the selected WWL at 0.95 VDD
FULL_LEVEL = 0.95


def clock_period():
    """The clock period in ns: PERIOD_NS, or a run's period_ns parameter,
    which signoff passes as SIGNOFF_PERIOD_NS."""
    value = os.environ.get("SIGNOFF_PERIOD_NS")
    if value is None:
        return PERIOD_NS
    try:
        period = float(value)
    except ValueError:
        raise macro.BenchError(f"SIGNOFF_PERIOD_NS is not a number: {value!r}") from None
    if not math.isfinite(period) or period <= 0:
        raise macro.BenchError(f"SIGNOFF_PERIOD_NS is not a positive period: {value!r}")
    return period


def tpw_mode():
    """1 where the run writes in the two-phase mode (SIGNOFF_TPW), else 0."""
    return macro.switch("SIGNOFF_TPW")


def stimulus():
    """The run's stimulus: the hammer where the run sets hammer = 1
    (SIGNOFF_HAMMER), else the checkerboard."""
    return STIMULI[macro.switch("SIGNOFF_HAMMER")]


def checkerboard(row, column):
    return (row + column) % 2


def word_value(row, group, pattern):
    """Bit b of word (row, group) sits in column 4b + group."""
    return sum(pattern(row, 4 * bit + group) << bit for bit in range(4))


def inverse(row, column):
    return 1 - checkerboard(row, column)


def hammered(row, column):
    """Every cell's value after the hammer: the hammered row's words as
    written, the other rows in the checkerboard that they start in."""
    if row != HAMMER_ROW:
        return checkerboard(row, column)
    group, bit = column & 3, column >> 2
    word = HAMMER_DATA[(HAMMER_WRITES - 1) % 2] if group == HAMMER_GROUP else HAMMER_OTHERS[group]
    return (word >> bit) & 1


def hammer_start(row, column):
    """The hammered row starts inverse to its end state, the others as they
    stay."""
    value = hammered(row, column)
    return 1 - value if row == HAMMER_ROW else value


def schedule(tpw=0, kind="checkerboard"):
    """Cycles and the index of the first cycle after the search. In the
    two-phase mode TPW rises at the falling edge that starts that cycle."""
    cycles = [Cycle() for _ in range(macro.LEAD_CYCLES)]
    cycles += [Cycle(tm=1) for _ in range(SEARCH_CYCLES)]
    search_end = len(cycles)
    if kind == "checkerboard":
        cycles += checkerboard_cycles()
    elif kind == "hammer":
        cycles += hammer_cycles()
    else:
        raise macro.BenchError(f"no stimulus {kind!r}")
    for cycle in cycles[search_end:]:
        cycle.tpw = tpw
    return cycles, search_end


def checkerboard_cycles():
    cycles = [Cycle()]
    for address in range(64):
        cycles.append(Cycle(we=1, address=address,
                            data=word_value(address >> 2, address & 3, checkerboard)))
    for address in range(64):
        cycles.append(Cycle(address=address, check=word_value(address >> 2, address & 3, checkerboard)))
    for group in range(4):
        address = 15 * 4 + group
        cycles.append(Cycle(we=1, address=address, data=word_value(15, group, inverse)))
    for group in range(4):
        address = 15 * 4 + group
        cycles.append(Cycle(address=address, check=word_value(15, group, inverse)))
    return cycles


def hammer_cycles():
    target = 4 * HAMMER_ROW + HAMMER_GROUP
    cycles = [Cycle()]
    for group, data in HAMMER_OTHERS.items():
        cycles.append(Cycle(we=1, address=4 * HAMMER_ROW + group, data=data))
    for k in range(HAMMER_WRITES):
        cycles.append(Cycle(we=1, address=target, data=HAMMER_DATA[k % 2]))
    for group in range(4):
        cycles.append(Cycle(address=4 * HAMMER_ROW + group, check=word_value(HAMMER_ROW, group, hammered)))
    return cycles


def write_cell(cycle):
    """Bit 0 of a write: its storage node, the value written and the edge
    on which that node crosses half supply. Every bench starts its cells
    inverse to what is written first, so the node moves."""
    row, group = cycle.address >> 2, cycle.address & 3
    value = cycle.data & 1
    return f"xmacro.xarr.q{row}_{group}", value, "rise" if value else "fall"


def clock_measure(name, rise_ns, vdd, node, level, edge):
    """A measure from CLK's rise at `rise_ns` to `node` crossing `level`
    on `edge`, both searched from 1 ns before that rise."""
    start = f"td={rise_ns - 1:.3f}n"
    return (f"meas tran {name} trig v(clk) val={vdd / 2:.4f} {start} rise=1 "
            f"targ v({node}) val={level:.4f} {start} {edge}=1")


def write_measure(rise_ns, cycle, vdd):
    """From CLK's rise at `rise_ns` to the written node at half supply."""
    node, _, edge = write_cell(cycle)
    return clock_measure("write_s", rise_ns, vdd, node, vdd / 2, edge)


def first_write(cycles, after):
    """Index of the first write cycle from `after` on."""
    for k in range(after, len(cycles)):
        if cycles[k].we:
            return k
    raise macro.BenchError("no write after the search")


# ============================================================================
# Second phase
# ============================================================================
TIMING_NAMES = ["trip_s", "full_s", "phase_end_s"]


def timing_saves(row):
    return ["v(xmacro.trip)", "v(xmacro.wph)", f"v(xmacro.xarr.wwl{row})"]


def timing_measures(rise_ns, row, vdd):
    """From CLK's rise at `rise_ns` to TRIP at half supply, to the row's WWL
    at the full level and to the write phase's end."""
    return [clock_measure("trip_s", rise_ns, vdd, "xmacro.trip", vdd / 2, "rise"),
            clock_measure("full_s", rise_ns, vdd, f"xmacro.xarr.wwl{row}", FULL_LEVEL * vdd, "rise"),
            clock_measure("phase_end_s", rise_ns, vdd, "xmacro.wph", vdd / 2, "fall")]


def timing(values, period_ns):
    """trip, full and phase-end times in ns. Each must fall inside the
    write's high phase, and TRIP before the phase ends, or the measure
    found an edge of a later cycle."""
    missing = [name for name in TIMING_NAMES if name not in values]
    if missing:
        raise macro.BenchError(f"no measure {missing[0]}")
    trip, full, end = (1e9 * values[name] for name in TIMING_NAMES)
    if not 0 < end < period_ns:
        raise macro.BenchError(f"the write phase ends {end:g} ns after CLK rises, outside the cycle")
    if not 0 < trip < end:
        raise macro.BenchError(f"TRIP rises {trip:g} ns after CLK, outside the write phase ({end:g} ns)")
    if not 0 < full < end:
        raise macro.BenchError(f"the WWL reaches {FULL_LEVEL:g} VDD {full:g} ns after CLK, outside the write "
                               f"phase ({end:g} ns)")
    return trip, full, end


def thermometer(levels):
    """Integer code of seven CODE pin levels, CODE0 first."""
    bits = [int(v) for v in levels]
    ones = sum(bits)
    if bits != [1] * ones + [0] * (7 - ones):
        raise macro.BenchError(f"CODE pins are not a thermometer code: {bits}")
    return ones


CODE_NAMES = [f"code{i}_v" for i in range(7)]
CODE_SAVES = [f"v(code{i})" for i in range(7)]


def code_measures(t_ns, prefix=""):
    """Measures of the seven CODE pins at one instant, named CODE_NAMES
    behind `prefix`."""
    return [f"meas tran {prefix}{name} find v(code{i}) at={t_ns:.3f}n" for i, name in enumerate(CODE_NAMES)]


def searched_code(values, vdd, prefix=""):
    """Code read from the CODE_NAMES measures behind `prefix`."""
    return thermometer(values[prefix + name] > vdd / 2 for name in CODE_NAMES)


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    dvt_age = macro.aging_shift()
    period = clock_period()
    tpw = tpw_mode()
    kind = stimulus()
    view = macro.drawn_row_view(env["SIGNOFF_NETLIST"])
    cycles, search_end = schedule(tpw, kind)

    # Cells start in the inverse of what is written and are aged for it.
    if kind == "checkerboard":
        initial, holds = macro.cell_states(vdd, inverse, checkerboard)
    else:
        initial, holds = macro.cell_states(vdd, hammer_start, hammered)
    initial.update(macro.por_state(vdd))

    measures, names = macro.read_measures(cycles, period)
    measures += code_measures(macro.sample_ns(search_end, period))
    names += CODE_NAMES
    saves = [f"v(q{i})" for i in range(4)] + CODE_SAVES
    write = first_write(cycles, search_end)
    rise = macro.cycle_times(cycles, period)[write][1]
    measures.append(write_measure(rise, cycles[write], vdd))
    names.append("write_s")
    saves += ["v(clk)", f"v({write_cell(cycles[write])[0]})"]
    if tpw:
        row = cycles[write].address >> 2
        measures += timing_measures(rise, row, vdd)
        names += TIMING_NAMES
        saves += timing_saves(row)

    text = macro.deck(env, cycles, period, initial, holds, dvt_age,
                      measures, saves, f"pattern bench, whole macro, {kind}")
    log = macro.run(env, text, "pattern")
    values = macro.measured(log, names)

    code = searched_code(values, vdd)
    bits, errors = macro.read_errors(values, cycles, vdd)
    if bits != BITS[kind]:
        raise macro.BenchError(f"{bits} bits checked, {BITS[kind]} expected")
    write_ns = 1e9 * values["write_s"]
    if not 0 < write_ns < period:
        raise macro.BenchError(f"the first write's cell moved {write_ns:g} ns after CLK, outside its cycle")
    if tpw:
        trip, full, end = timing(values, period)

    print(f"cpu_s = {macro.cpu_seconds(log):.1f}")
    print(f"code = {code}")
    print(f"bits = {bits}")
    print(f"errors = {errors}")
    print(f"row_extracted = {int(view == 'extracted')}")
    print(f"write_ns = {write_ns:.3f}")
    if tpw:
        print(f"trip_ns = {trip:.3f}")
        print(f"full_ns = {full:.3f}")
        print(f"phase_end_ns = {end:.3f}")


if __name__ == "__main__":
    try:
        main()
    except macro.BenchError as error:
        sys.exit(f"pattern: {error}")
