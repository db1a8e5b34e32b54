# ----------------------------------------------------------------------------
# test_butterfly.py   Largest-square noise margin
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import butterfly  # noqa: E402

VDD = 1.0


def inverter(trip, points=4001, width=0.002):
    x = np.linspace(0, VDD, points)
    return x, VDD / 2 * (1 - np.tanh((x - trip) / width))


def plot(forward_trip, backward_trip):
    x, y = inverter(forward_trip)
    forward = np.column_stack([x, y])
    qb, q = inverter(backward_trip)
    backward = np.column_stack([q, qb])
    return forward, backward


def test_step_inverters_known_lobes():
    # Steps at 0.4 (Q forced) and 0.5 (QB forced): lobes of 0.4 and 0.5.
    q_low, q_high = butterfly.lobes(*plot(0.4, 0.5))
    assert q_low == pytest.approx(0.4, abs=0.005)
    assert q_high == pytest.approx(0.5, abs=0.005)
    assert butterfly.snm(*plot(0.4, 0.5)) == pytest.approx(0.4, abs=0.005)


def test_unequal_lobes_both_orders():
    assert butterfly.snm(*plot(0.3, 0.5)) == pytest.approx(0.3, abs=0.005)
    assert butterfly.snm(*plot(0.5, 0.3)) == pytest.approx(0.3, abs=0.005)
    low, high = butterfly.lobes(*plot(0.5, 0.3))
    assert high == pytest.approx(0.3, abs=0.005) and low == pytest.approx(0.5, abs=0.005)


def test_symmetric_cell_half_supply():
    assert butterfly.snm(*plot(0.5, 0.5)) == pytest.approx(0.5, abs=0.01)


def test_monostable_cell_has_no_margin():
    # One curve folded over the other: only the Q-high lobe is left.
    x, y = inverter(0.5)
    forward = np.column_stack([x, np.minimum(y, 0.3)])
    qb, q = inverter(0.5)
    snm = butterfly.snm(forward, np.column_stack([q, qb]))
    assert snm < 0.01


def test_garbled_input_fails():
    forward, backward = plot(0.4, 0.5)
    with pytest.raises(butterfly.ButterflyError):
        butterfly.snm(forward[:2], backward)
    with pytest.raises(butterfly.ButterflyError):
        bad = forward.copy()
        bad[10, 1] = np.nan
        butterfly.snm(bad, backward)
    with pytest.raises(butterfly.ButterflyError):
        butterfly.snm([[0, 1, 2]], backward)


def test_bounded_lobes_agree_when_the_crossing_is_central():
    low, high = butterfly.bounded_lobes(*plot(0.4, 0.5))
    assert low == pytest.approx(0.4, abs=0.005)
    assert high == pytest.approx(0.5, abs=0.005)


def test_bounded_lobes_unequal_both_orders():
    low, high = butterfly.bounded_lobes(*plot(0.2, 0.8))
    assert low == pytest.approx(0.2, abs=0.01)
    assert high == pytest.approx(0.8, abs=0.01)
    low, high = butterfly.bounded_lobes(*plot(0.8, 0.2))
    assert low == pytest.approx(0.8, abs=0.01)
    assert high == pytest.approx(0.2, abs=0.01)


def test_bounded_lobes_one_lobe_across_the_diagonal():
    # A 0-side line at 0.4 caps QB and a 1-side line holds Q above 0.8,
    # so only the Q-high lobe is left and it reaches across the diagonal.
    # A search over square corners on these curves finds a side of 0.60;
    # `lobes` stops at the diagonal and finds 0.50.
    x, y = inverter(0.5)
    forward = np.column_stack([x, np.minimum(y, 0.4)])
    qb, q = inverter(0.7)
    backward = np.column_stack([np.maximum(q, 0.8), qb])
    low, high = butterfly.bounded_lobes(forward, backward)
    assert low == 0.0
    assert high == pytest.approx(0.6, abs=0.01)
    assert butterfly.lobes(forward, backward)[1] == pytest.approx(0.5, abs=0.01)


def test_bounded_lobes_of_a_monostable_cell():
    # QB forced: Q stays high until QB passes 0.9, and Q forced: QB never
    # rises past 0.3, so only the Q-high state exists.
    x, y = inverter(0.5)
    forward = np.column_stack([x, np.minimum(y, 0.3)])
    qb, q = inverter(0.9)
    low, high = butterfly.bounded_lobes(forward, np.column_stack([q, qb]))
    assert low < 0.01
    assert high > 0.55


def test_bounded_lobes_garbled_input_fails():
    forward, backward = plot(0.4, 0.5)
    with pytest.raises(butterfly.ButterflyError):
        butterfly.bounded_lobes(forward[:2], backward)
    bad = backward.copy()
    bad[5, 0] = np.inf
    with pytest.raises(butterfly.ButterflyError):
        butterfly.bounded_lobes(forward, bad)
