# ----------------------------------------------------------------------------
# test_row.py   Read-back decoding and stimulus of the row bench
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import macro  # noqa: E402
import row  # noqa: E402

VDD = 1.8


# ============================================================================
# Error count
# ============================================================================
def test_clean_read_has_no_errors():
    assert row.count_errors([1.79, 0.01, 1.75, 0.02], [1, 0, 1, 0], VDD) == 0


def test_counts_each_wrong_bit():
    assert row.count_errors([1.79, 0.01, 1.75, 0.02], [1, 0, 0, 0], VDD) == 1
    assert row.count_errors([1.79, 1.79, 1.79, 0.02], [0, 0, 0, 0], VDD) == 3


def test_both_orders():
    assert row.count_errors([VDD, 0.0], [1, 0], VDD) == 0
    assert row.count_errors([0.0, VDD], [0, 1], VDD) == 0
    assert row.count_errors([VDD, 0.0], [0, 1], VDD) == 2
    assert row.count_errors([0.0, VDD], [1, 0], VDD) == 2


def test_level_between_bits_is_an_error_either_way():
    assert row.count_errors([0.9], [1], VDD) == 1
    assert row.count_errors([0.9], [0], VDD) == 1


def test_thresholds_scale_with_supply():
    assert row.count_errors([1.3], [1], 1.8) == 0
    assert row.count_errors([1.3], [1], 3.6) == 1
    assert row.count_errors([0.5], [0], 1.8) == 0
    assert row.count_errors([0.5], [0], 1.4) == 1


@pytest.mark.parametrize("volts, expected, vdd", [
    ([], [], VDD),
    ([1.8, 0.0], [1], VDD),
    ([1.8], [1, 0], VDD),
    (["high"], [1], VDD),
    ([None], [1], VDD),
    ([math.nan], [1], VDD),
    ([1.8], [2], VDD),
    ([1.8], [1], 0.0),
    ([1.8], [1], "garbled"),
])
def test_bad_input_fails(volts, expected, vdd):
    with pytest.raises(macro.BenchError):
        row.count_errors(volts, expected, vdd)


# ============================================================================
# Stimulus
# ============================================================================
def test_word_bits_interleave():
    assert [row.column(b, 2) for b in range(4)] == [2, 6, 10, 14]
    assert [row.column(3, g) for g in range(4)] == [12, 13, 14, 15]


def test_each_write_selects_one_group_with_its_data():
    cycles, steps = row.schedule(inverse=False, code=7)
    writes = [k for k, c in enumerate(cycles) if c["write"] is not None]
    assert len(writes) == 4
    for group in range(4):
        rises = [t for t, level in steps[f"wsel{group}"] if level == 1]
        assert len(rises) == 1
        assert writes[group] * row.PERIOD_NS < rises[0] < (writes[group] + 1) * row.PERIOD_NS


def test_inverse_flips_every_written_bit():
    _, plain = row.schedule(inverse=False, code=7)
    _, inverse = row.schedule(inverse=True, code=7)
    for bit in range(4):
        levels = [level for _, level in plain[f"d{bit}"]][1:5]
        flipped = [level for _, level in inverse[f"d{bit}"]][1:5]
        assert levels == [0, 1, 0, 1]
        assert flipped == [1, 0, 1, 0]


def test_code_sets_legs():
    _, steps = row.schedule(inverse=False, code=7)
    assert [steps[f"legon{i}"][0][1] for i in range(7)] == [0] * 7
    _, steps = row.schedule(inverse=False, code=0)
    assert [steps[f"legon{i}"][0][1] for i in range(7)] == [1] * 7
    _, steps = row.schedule(inverse=False, code=5)
    assert [steps[f"legon{i}"][0][1] for i in range(7)] == [0, 0, 0, 0, 0, 1, 1]


def test_sources_carry_the_complement():
    assert row.pwl([(0.0, 1)], VDD) == "0.000n 0"
    assert row.pwl([(10.0, 1)], VDD) == "0.000n 1.8 10.000n 1.8 10.100n 0"


@pytest.mark.parametrize("value", [None, "", "seven", "8", "-1", "2.5"])
def test_bad_code_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CODE", value)
    with pytest.raises(macro.BenchError):
        row.code_setting()


def test_code_read_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "7")
    assert row.code_setting() == 7
    monkeypatch.setenv("SIGNOFF_CODE", "0.0")
    assert row.code_setting() == 0
