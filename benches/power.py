# ----------------------------------------------------------------------------
# power.py   Supply power, alternating read and write at 20 MHz
# ----------------------------------------------------------------------------
"""A search at the bench's aging shift sets the code, then reads and writes
alternate. Power is averaged over the alternating cycles only.

The controller is its synthesized netlist on kit cells, on a supply of its
own. Its flops start from whatever state the transient's start gives, and
the cycles with TM low ahead of the search release its reset synchroniser
and clear the ones that the search does not load."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import macro  # noqa: E402
from macro import Cycle  # noqa: E402
from pattern import (CODE_NAMES, CODE_SAVES, SEARCH_CYCLES, TIMING_NAMES, checkerboard,  # noqa: E402
                     code_measures, searched_code, timing, timing_measures, timing_saves, tpw_mode,
                     word_value)

PERIOD_NS = 50.0
ACCESS_CYCLES = 16
# With 5 ns steps a kit flip-flop of the controller fell to its other state
# in one step while its clock was low, so the search stopped at code 5 where
# d_cosim reached 3. Steps of at most 1 ns hold it.
TMAX_NS = 1.0


def schedule(tpw=0):
    """Cycles and the first access cycle. In the two-phase mode TPW rises
    with the cycle after the search, as in the pattern bench."""
    cycles = [Cycle() for _ in range(macro.LEAD_CYCLES)] + [Cycle(tm=1) for _ in range(SEARCH_CYCLES)] + [Cycle()]
    first = len(cycles)
    for k in range(ACCESS_CYCLES // 2):
        address = (5 * k + 3) % 64
        cycles.append(Cycle(we=1, address=address,
                            data=word_value(address >> 2, address & 3, checkerboard) ^ 0xF))
        cycles.append(Cycle(address=(address + 17) % 64))
    for cycle in cycles[first - 1:]:
        cycle.tpw = tpw
    return cycles, first


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    dvt_age = macro.aging_shift()
    tpw = tpw_mode()
    cycles, first = schedule(tpw)
    initial, holds = macro.cell_states(vdd, checkerboard, checkerboard)
    initial.update(macro.por_state(vdd))

    start = (first + 0.5) * PERIOD_NS
    stop = start + ACCESS_CYCLES * PERIOD_NS
    measures = [macro.supply_measure(start, stop), macro.supply_measure(start, stop, "vctl")]
    measures += code_measures(macro.sample_ns(first - 1, PERIOD_NS))
    saves = ["i(vdd)", "i(vctl)"] + CODE_SAVES
    if tpw:
        row = cycles[first].address >> 2
        measures += timing_measures(macro.cycle_times(cycles, PERIOD_NS)[first][1], row, vdd)
        saves += ["v(clk)"] + timing_saves(row)
    text = macro.deck(env, cycles, PERIOD_NS, initial, holds, dvt_age, measures,
                      saves, "power bench, whole macro at 20 MHz",
                      controller="gates", tmax_ns=TMAX_NS)
    log = macro.run(env, text, "power")
    code = searched_code(macro.measured(log, CODE_NAMES), vdd)
    if tpw:
        trip, full, end = timing(macro.measured(log, TIMING_NAMES), PERIOD_NS)
    macro_mw = 1e3 * vdd * macro.supply_current(log)
    controller_mw = 1e3 * vdd * macro.supply_current(log, "vctl")

    print(f"cpu_s = {macro.cpu_seconds(log):.1f}")
    print(f"controller_devices = {macro.controller_devices()}")
    print(f"code = {code}")
    print(f"p_macro_mw = {macro_mw:.4f}")
    print(f"p_controller_mw = {controller_mw:.4f}")
    print(f"p_mw = {macro_mw + controller_mw:.4f}")
    if tpw:
        print(f"trip_ns = {trip:.3f}")
        print(f"full_ns = {full:.3f}")
        print(f"phase_end_ns = {end:.3f}")


if __name__ == "__main__":
    try:
        main()
    except macro.BenchError as error:
        sys.exit(f"power: {error}")
