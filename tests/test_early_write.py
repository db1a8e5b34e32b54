# ----------------------------------------------------------------------------
# test_early_write.py   Early-write schedule and error count
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import early_write  # noqa: E402
import macro  # noqa: E402


def test_blocked_write_follows_the_search():
    cycles, marks = early_write.schedule()
    searching = marks["searching"]
    assert cycles[searching].tm == 1 and cycles[searching + 1].tm == 0
    blocked = cycles[searching + 1]
    assert blocked.we == 1 and blocked.address == early_write.BLOCKED
    # the read after it expects the word as it was before the blocked write
    assert cycles[marks["after"]].address == early_write.BLOCKED
    assert cycles[marks["after"]].check != blocked.data
    assert not any(c.tm for c in cycles[:marks["before"] + 1])


def test_row_is_read_back_before_any_search():
    cycles, marks = early_write.schedule()
    reads = [c for c in cycles[:marks["before"] + 1] if c.check is not None]
    assert [c.address for c in reads] == [60, 61, 62, 63]
    writes = {c.address: c.data for c in cycles[:marks["before"]] if c.we}
    assert all(writes[c.address] == c.check for c in reads)


def values_for(cycles, vdd, flipped=()):
    values = {}
    for k, cycle in enumerate(cycles):
        if cycle.check is None:
            continue
        for bit in range(4):
            one = (cycle.check >> bit) & 1
            if (k, bit) in flipped:
                one = 1 - one
            values[f"q{k}_{bit}"] = vdd * one
    return values


def test_errors_known_answer():
    cycles, marks = early_write.schedule()
    vdd = 1.4
    assert macro.read_errors(values_for(cycles, vdd), cycles, vdd) == (24, 0)
    wrong = {(marks["after"], 0), (marks["after"], 3)}
    assert macro.read_errors(values_for(cycles, vdd, wrong), cycles, vdd) == (24, 2)


def test_missing_read_fails():
    cycles, marks = early_write.schedule()
    values = values_for(cycles, 1.4)
    del values[f"q{marks['before']}_2"]
    with pytest.raises(macro.BenchError):
        macro.read_errors(values, cycles, 1.4)


def test_reset_state_released_and_in_reset():
    released = macro.por_state(1.4)
    assert released["por_n"] == 1.4 and released["xmacro.xpor.rst"] == 0.0
    assert released["xmacro.xpor.dly"] == 1.4
    held = macro.por_state(1.4, released=False, process="sf")
    assert held["por_n"] == 0.0 and held["xmacro.xpor.rst"] == 1.4
    assert held["xmacro.xpor.dly"] == pytest.approx(0.855)
    assert macro.por_state(1.4, released=False, process="ss")["xmacro.xpor.dly"] > held["xmacro.xpor.dly"]


def test_reset_state_unknown_process_fails():
    with pytest.raises(macro.BenchError):
        macro.por_state(1.4, released=False, process="nokit")
