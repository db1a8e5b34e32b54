# ----------------------------------------------------------------------------
# leakage.py   Standby current of the whole macro
# ----------------------------------------------------------------------------
"""Clock stopped low, wordlines low, precharge on; the current is averaged
from a transient, because an operating point can leave latches metastable.

The controller is its synthesized netlist on kit cells, on a supply of its
own, and its flops hold the state that the transient's start gave them."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import macro  # noqa: E402
from macro import Cycle  # noqa: E402
from pattern import CODE_NAMES, CODE_SAVES, checkerboard, code_measures, searched_code  # noqa: E402

PERIOD_NS = 50.0
SETTLE_CYCLES = 3


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    cycles = [Cycle() for _ in range(SETTLE_CYCLES)]
    stop = macro.end_ns(cycles, PERIOD_NS)

    initial, _ = macro.cell_states(vdd, checkerboard)
    initial.update(macro.por_state(vdd))

    start = stop - PERIOD_NS
    measures = [macro.supply_measure(start, stop), macro.supply_measure(start, stop, "vctl")]
    measures += code_measures(stop - PERIOD_NS / 2)
    text = macro.deck(env, cycles, PERIOD_NS, initial, [], 0.0, measures,
                      ["i(vdd)", "i(vctl)"] + CODE_SAVES,
                      "leakage bench, whole macro in standby", clock=False, controller="gates")
    log = macro.run(env, text, "leakage")
    macro_ua = 1e6 * macro.supply_current(log)
    controller_ua = 1e6 * macro.supply_current(log, "vctl")
    code = searched_code(macro.measured(log, CODE_NAMES), vdd)

    print(f"cpu_s = {macro.cpu_seconds(log):.1f}")
    print(f"controller_devices = {macro.controller_devices()}")
    print(f"standby_code = {code}")
    print(f"i_macro_ua = {macro_ua:.4f}")
    print(f"i_controller_ua = {controller_ua:.4f}")
    print(f"i_standby_ua = {macro_ua + controller_ua:.4f}")


if __name__ == "__main__":
    try:
        main()
    except macro.BenchError as error:
        sys.exit(f"leakage: {error}")
