# ----------------------------------------------------------------------------
# test_read.py   Read schedule and worst access of the read bench
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import read  # noqa: E402
from macro import BenchError  # noqa: E402


def delays(rise, fall):
    values = {f"t_rise{b}": r for b, r in enumerate(rise)}
    values.update({f"t_fall{b}": f for b, f in enumerate(fall)})
    return values


def test_schedule_moves_every_bit():
    cycles = read.schedule()
    assert [c.check for c in cycles[1:]] == [0x0, 0xF, 0x0]
    assert all(c.we == 0 and c.tm == 0 for c in cycles)


def test_worst_known_answer():
    rise, fall = read.worst(delays([1.2e-9, 1.3e-9, 1.1e-9, 1.0e-9], [2.4e-9, 2.2e-9, 2.3e-9, 2.1e-9]))
    assert rise == pytest.approx(1.3)
    assert fall == pytest.approx(2.4)


def test_worst_keeps_edges_apart_in_both_orders():
    rise, fall = read.worst(delays([3.0e-9] * 4, [1.0e-9] * 4))
    assert (rise, fall) == (pytest.approx(3.0), pytest.approx(1.0))
    rise, fall = read.worst(delays([1.0e-9] * 4, [3.0e-9] * 4))
    assert (rise, fall) == (pytest.approx(1.0), pytest.approx(3.0))


def test_delay_outside_the_cycle_fails():
    with pytest.raises(BenchError):
        read.worst(delays([-1e-10] + [1e-9] * 3, [1e-9] * 4))
    with pytest.raises(BenchError):
        read.worst(delays([1e-9] * 4, [60e-9] + [1e-9] * 3))


def test_no_delays_fails():
    with pytest.raises(BenchError):
        read.worst({})


def test_measures_name_both_edges():
    lines, names = read.measures(1.4)
    assert len(names) == 8
    assert any("rise=1" in line and "v(q0)" in line and "td=149.000n" in line for line in lines)
    assert any("fall=1" in line and "v(q3)" in line and "td=199.000n" in line for line in lines)


def test_missing_edge_fails():
    values = delays([1e-9] * 4, [1e-9] * 4)
    del values["t_fall2"]
    with pytest.raises(BenchError):
        read.worst(values)
