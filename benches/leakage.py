# ----------------------------------------------------------------------------
# leakage.py   Standby current of the whole macro
# ----------------------------------------------------------------------------
"""Clock stopped low, wordlines low, precharge on; the current is averaged
from a transient, because an operating point can leave latches metastable.

The controller's outputs are held by the kit buffers that follow its bridges
in place of d_cosim, which draws no supply current. Its leakage comes from
the Liberty estimate."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ctrl_estimate  # noqa: E402
import macro  # noqa: E402
from macro import Cycle  # noqa: E402
from pattern import checkerboard  # noqa: E402

PERIOD_NS = 50.0
SETTLE_CYCLES = 3
# Liberty corner nearest the macro's leakage corner (ff, 1.95 V, 85 C)
LIBERTY_CORNER = {"ff": "ff_100C_1v95", "tt": "tt_025C_1v80", "ss": "ss_n40C_1v40",
                  "fs": "tt_025C_1v80", "sf": "tt_025C_1v80"}


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_PROCESS", "")
    if corner not in LIBERTY_CORNER:
        raise macro.BenchError(f"unknown process {corner!r}")
    cycles = [Cycle() for _ in range(SETTLE_CYCLES)]
    stop = macro.end_ns(cycles, PERIOD_NS)

    initial, _ = macro.cell_states(vdd, checkerboard)

    start = stop - PERIOD_NS
    measures = [macro.supply_measure(start, stop)]
    text = macro.deck(env, cycles, PERIOD_NS, initial, [], 0.0, measures, ["i(vdd)"],
                      "leakage bench, whole macro in standby", clock=False, controller=False)
    log = macro.run(env, text, "leakage")
    macro_ua = 1e6 * macro.supply_current(log)
    controller_ua, _ = ctrl_estimate.controller(LIBERTY_CORNER[corner], vdd)

    print(f"cpu_s = {macro.cpu_seconds(log):.1f}")
    print(f"i_macro_ua = {macro_ua:.4f}")
    print(f"i_controller_estimate_ua = {controller_ua:.4f}")
    print(f"i_standby_ua = {macro_ua + controller_ua:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, ctrl_estimate.EstimateError) as error:
        sys.exit(f"leakage: {error}")
