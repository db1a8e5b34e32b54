# ----------------------------------------------------------------------------
# early_write.py   Writes before any search, an aborted search
# ----------------------------------------------------------------------------
"""The macro wakes with the controller in a random state under the power-on
reset. Row 15 is written and read back before any search, a search is then
started and cut short by TM, a write in the cycle after TM falls must be
ignored, and a last write and read show the core working at the code that
the aborted search leaves."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import macro  # noqa: E402
from macro import Cycle  # noqa: E402
from pattern import (CODE_NAMES, checkerboard, code_measures, inverse,  # noqa: E402
                     searched_code, word_value)

PERIOD_NS = 50.0
ROW = 15
# The reset lets go about three cycles into the run and its synchroniser two
# edges later, so TM rises well after that.
SEARCH_CYCLES = 4
BLOCKED, AFTER = 60, 61


def word(address, pattern):
    return word_value(address >> 2, address & 3, pattern)


def schedule():
    """Cycles, with the indices of the cycles whose CODE pins are read: before
    any search, in the search, and after TM fell."""
    row = [4 * ROW + group for group in range(4)]
    cycles = [Cycle(we=1, address=a, data=word(a, checkerboard)) for a in row]
    cycles += [Cycle(address=a, check=word(a, checkerboard)) for a in row]
    before = len(cycles) - 1
    cycles += [Cycle(), Cycle()]
    cycles += [Cycle(tm=1) for _ in range(SEARCH_CYCLES)]
    searching = len(cycles) - 1
    # the cycle after TM falls: the write must be ignored
    cycles.append(Cycle(we=1, address=BLOCKED, data=word(BLOCKED, inverse)))
    cycles.append(Cycle(address=BLOCKED, check=word(BLOCKED, checkerboard)))
    after = len(cycles) - 1
    cycles.append(Cycle(we=1, address=AFTER, data=word(AFTER, inverse)))
    cycles.append(Cycle(address=AFTER, check=word(AFTER, inverse)))
    return cycles, {"before": before, "searching": searching, "after": after}


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    dvt_age = macro.aging_shift()
    cycles, marks = schedule()

    # Cells start in the inverse of what is written and are aged for it.
    initial, holds = macro.cell_states(vdd, inverse, checkerboard)
    initial.update(macro.por_state(vdd, released=False))

    measures, names = macro.read_measures(cycles, PERIOD_NS)
    for mark, k in marks.items():
        measures += code_measures(macro.sample_ns(k, PERIOD_NS), f"{mark}_")
        names += [f"{mark}_{name}" for name in CODE_NAMES]
    measures.append(f"meas tran por_release when v(por_n)={vdd / 2:.4f} rise=1")
    names.append("por_release")

    saves = [f"v(q{i})" for i in range(4)] + [f"v(code{i})" for i in range(7)] + ["v(por_n)"]
    text = macro.deck(env, cycles, PERIOD_NS, initial, holds, dvt_age, measures, saves,
                      "early write bench, whole macro from reset")
    log = macro.run(env, text, "early_write")
    values = macro.measured(log, names)
    bits, errors = macro.read_errors(values, cycles, vdd)
    found = {mark: searched_code(values, vdd, f"{mark}_") for mark in marks}

    print(f"cpu_s = {macro.cpu_seconds(log):.1f}")
    print(f"por_release_ns = {1e9 * values['por_release']:.1f}")
    print(f"code_before_search = {found['before']}")
    print(f"code_in_search = {found['searching']}")
    print(f"code_after_abort = {found['after']}")
    print(f"bits = {bits}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except macro.BenchError as error:
        sys.exit(f"early_write: {error}")
