# ----------------------------------------------------------------------------
# pattern.py   Whole-macro search, checkerboard and inverse pattern
# ----------------------------------------------------------------------------
"""Prints errors, bits and code of one run of the pattern bench."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import macro  # noqa: E402
from macro import Cycle  # noqa: E402

PERIOD_NS = 50.0
SEARCH_CYCLES = 17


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


def checkerboard(row, column):
    return (row + column) % 2


def word_value(row, group, pattern):
    """Bit b of word (row, group) sits in column 4b + group."""
    return sum(pattern(row, 4 * bit + group) << bit for bit in range(4))


def inverse(row, column):
    return 1 - checkerboard(row, column)


def schedule():
    cycles = [Cycle() for _ in range(macro.LEAD_CYCLES)]
    cycles += [Cycle(tm=1) for _ in range(SEARCH_CYCLES)]
    cycles += [Cycle()]
    search_end = len(cycles) - 1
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
    return cycles, search_end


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
    view = macro.drawn_row_view(env["SIGNOFF_NETLIST"])
    cycles, search_end = schedule()

    # Cells start in the inverse checkerboard and are aged for the
    # checkerboard, the state they are written to.
    initial, holds = macro.cell_states(vdd, inverse, checkerboard)
    initial.update(macro.por_state(vdd))

    measures, names = macro.read_measures(cycles, period)
    measures += code_measures(macro.sample_ns(search_end, period))
    names += CODE_NAMES

    saves = [f"v(q{i})" for i in range(4)] + CODE_SAVES
    text = macro.deck(env, cycles, period, initial, holds, dvt_age,
                      measures, saves, "pattern bench, whole macro")
    log = macro.run(env, text, "pattern")
    values = macro.measured(log, names)

    code = searched_code(values, vdd)
    bits, errors = macro.read_errors(values, cycles, vdd)
    if bits != 272:
        raise macro.BenchError(f"{bits} bits checked, 272 expected")

    print(f"cpu_s = {macro.cpu_seconds(log):.1f}")
    print(f"code = {code}")
    print(f"bits = {bits}")
    print(f"errors = {errors}")
    print(f"row_extracted = {int(view == 'extracted')}")


if __name__ == "__main__":
    try:
        main()
    except macro.BenchError as error:
        sys.exit(f"pattern: {error}")
