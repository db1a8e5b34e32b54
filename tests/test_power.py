# ----------------------------------------------------------------------------
# test_power.py   Power bench schedule in both write modes
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import power  # noqa: E402


def test_two_phase_from_the_cycle_after_the_search():
    cycles, first = power.schedule(1)
    assert not any(cycle.tpw for cycle in cycles[:first - 1])
    assert all(cycle.tpw == 1 for cycle in cycles[first - 1:])
    assert not cycles[first - 1].tm and cycles[first - 2].tm
    assert cycles[first].we == 1


def test_single_phase_never_raises_tpw():
    cycles, first = power.schedule()
    assert not any(cycle.tpw for cycle in cycles)
    assert len(cycles) - first == power.ACCESS_CYCLES
