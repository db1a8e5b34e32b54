# ----------------------------------------------------------------------------
# read.py   Whole-macro read access from the clock edge
# ----------------------------------------------------------------------------
"""Reads of row 15 through control, decoder, RWL driver, row, column I/O and
the Q latch. Access is taken from CLK at 50 % to each Q bit at 50 %, for a
read that raises Q and one that lowers it, and the worse is the figure."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import macro  # noqa: E402
from macro import Cycle  # noqa: E402
from pattern import checkerboard, word_value  # noqa: E402

PERIOD_NS = 50.0
# The macro decks' 5 ns step limit let the transient cross a read edge in
# steps of about 0.6 ns, and the interpolated delay moved by as much.
TMAX_NS = 0.1
ONES, ZEROS = 60, 61  # row 15, column groups 0 and 1 of the checkerboard


def schedule():
    """Q is set low first, so that the next two reads each move every bit."""
    cycles = [Cycle(), Cycle(address=ZEROS), Cycle(address=ONES), Cycle(address=ZEROS)]
    for cycle in cycles[1:]:
        cycle.check = word_value(cycle.address >> 2, cycle.address & 3, checkerboard)
    if cycles[1].check != 0 or cycles[2].check != 0xF:
        raise macro.BenchError("row 15 words do not hold 0000 and 1111")
    return cycles


def edge_ns(index):
    """Rising CLK edge of cycle `index`."""
    return (index + 1) * PERIOD_NS


def measures(vdd):
    """Delay from the edge of the read-1 cycle (2) and the read-0 cycle (3)."""
    lines, names = [], []
    half = vdd / 2
    for index, direction in ((2, "rise"), (3, "fall")):
        for bit in range(4):
            name = f"t_{direction}{bit}"
            lines.append(f"meas tran {name} trig v(clk) val={half:.4f} td={edge_ns(index) - 1:.3f}n rise=1 "
                         f"targ v(q{bit}) val={half:.4f} td={edge_ns(index) - 1:.3f}n {direction}=1")
            names.append(name)
    return lines, names


def worst(values, period_ns=PERIOD_NS):
    """Worst delay in ns of the read-1 and read-0 bits. A delay that is not
    positive or runs past the cycle means that Q never moved in it."""
    if not values:
        raise macro.BenchError("no delays measured")
    for name, seconds in values.items():
        if not 0 < seconds < period_ns * 1e-9:
            raise macro.BenchError(f"{name} = {seconds:g} s lies outside the read cycle")
    rise = [v for n, v in values.items() if n.startswith("t_rise")]
    fall = [v for n, v in values.items() if n.startswith("t_fall")]
    if len(rise) != 4 or len(fall) != 4:
        raise macro.BenchError(f"{len(rise)} read-1 and {len(fall)} read-0 delays, 4 of each expected")
    return 1e9 * max(rise), 1e9 * max(fall)


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    view = macro.drawn_row_view(env["SIGNOFF_NETLIST"])
    cycles = schedule()
    initial, _ = macro.cell_states(vdd, checkerboard)
    initial.update(macro.por_state(vdd))
    lines, names = measures(vdd)
    saves = ["v(clk)"] + [f"v(q{i})" for i in range(4)]
    text = macro.deck(env, cycles, PERIOD_NS, initial, [], 0.0, lines, saves,
                      "read bench, whole macro", controller="held", tmax_ns=TMAX_NS)
    log = macro.run(env, text, "read")
    read1, read0 = worst(macro.measured(log, names))

    print(f"cpu_s = {macro.cpu_seconds(log):.1f}")
    print(f"t_read1_ns = {read1:.4f}")
    print(f"t_read0_ns = {read0:.4f}")
    print(f"t_access_ns = {max(read1, read0):.4f}")
    print(f"row_extracted = {int(view == 'extracted')}")


if __name__ == "__main__":
    try:
        main()
    except macro.BenchError as error:
        sys.exit(f"read: {error}")
