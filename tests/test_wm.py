# ----------------------------------------------------------------------------
# test_wm.py   Write flip extraction and aging direction
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import age  # noqa: E402
import wm  # noqa: E402

VDD = 1.4


def linear_cell(flip, points=141, gain=5.0):
    """Q and QB mirror each other about VDD/2 and cross at `flip`."""
    wwl = np.linspace(0, VDD, points)
    q = np.clip(VDD / 2 + gain * (flip - wwl), 0, VDD)
    return wwl, q, VDD - q


def stepped_cell(flip, step=0.001):
    wwl = np.arange(0, VDD + step / 2, step)
    held = wwl < flip
    return wwl, np.where(held, VDD - 0.3 * wwl, 0.0), np.where(held, 0.05, VDD)


# ============================================================================
# Known answers
# ============================================================================
def test_linear_crossing_exact():
    assert wm.flip_voltage(*linear_cell(0.8)) == pytest.approx(0.8, abs=1e-9)
    assert wm.flip_voltage(*linear_cell(0.433)) == pytest.approx(0.433, abs=1e-9)


def test_step_lands_in_its_interval():
    flip = wm.flip_voltage(*stepped_cell(0.9184))
    assert 0.918 <= flip <= 0.919


def test_interpolation_weights_the_near_side():
    # Q - QB goes from +0.3 to -0.1 between 0.80 and 0.81 V.
    wwl = np.array([0.70, 0.80, 0.81, 0.90])
    q = np.array([1.2, 0.65, 0.45, 0.0])
    qb = np.array([0.1, 0.35, 0.55, 1.4])
    assert wm.flip_voltage(wwl, q, qb) == pytest.approx(0.8075, abs=1e-9)


def test_first_crossing_is_taken():
    wwl, q, qb = stepped_cell(0.6)
    q[wwl > 1.0] = 0.2
    assert wm.flip_voltage(wwl, q, qb) == pytest.approx(0.6, abs=0.001)


def test_flat_tail_after_ramp():
    wwl, q, qb = linear_cell(0.8)
    wwl = np.concatenate([wwl, [VDD, VDD]])
    q = np.concatenate([q, [0.0, 0.0]])
    qb = np.concatenate([qb, [VDD, VDD]])
    assert wm.flip_voltage(wwl, q, qb) == pytest.approx(0.8, abs=1e-9)


# ============================================================================
# Failed writes and wrong direction
# ============================================================================
def test_no_flip_up_to_vdd_fails():
    with pytest.raises(wm.FlipError, match="no flip"):
        wm.flip_voltage(*linear_cell(1.6))


def test_rising_q_is_the_other_write():
    wwl, q, qb = linear_cell(0.8)
    with pytest.raises(wm.FlipError):
        wm.flip_voltage(wwl, qb, q)


def test_cell_already_written_fails():
    wwl, q, qb = stepped_cell(0.8)
    with pytest.raises(wm.FlipError, match="start"):
        wm.flip_voltage(wwl, np.zeros_like(q), qb.clip(0.5))


def test_recovered_cell_fails():
    wwl, q, qb = stepped_cell(0.8)
    late = wwl > 1.2
    q[late], qb[late] = VDD, 0.0
    with pytest.raises(wm.FlipError, match="recovered"):
        wm.flip_voltage(wwl, q, qb)


# ============================================================================
# Garbled input
# ============================================================================
def test_nan_fails():
    wwl, q, qb = linear_cell(0.8)
    q[50] = np.nan
    with pytest.raises(wm.FlipError):
        wm.flip_voltage(wwl, q, qb)


def test_unequal_lengths_fail():
    wwl, q, qb = linear_cell(0.8)
    with pytest.raises(wm.FlipError):
        wm.flip_voltage(wwl, q[:-1], qb)


def test_two_dimensional_fails():
    wwl, q, qb = linear_cell(0.8)
    with pytest.raises(wm.FlipError):
        wm.flip_voltage(np.column_stack([wwl, wwl]), np.column_stack([q, q]), np.column_stack([qb, qb]))


def test_too_few_points_fail():
    with pytest.raises(wm.FlipError):
        wm.flip_voltage([0.8, 0.9], [1.0, 0.0], [0.0, 1.0])
    with pytest.raises(wm.FlipError):
        wm.flip_voltage([], [], [])


def test_falling_wwl_fails():
    wwl, q, qb = linear_cell(0.8)
    with pytest.raises(wm.FlipError):
        wm.flip_voltage(wwl[::-1], q, qb)


def test_text_fails():
    with pytest.raises(wm.FlipError):
        wm.flip_voltage(["a", "b", "c"], [1.0, 0.5, 0.0], [0.0, 0.5, 1.0])


def test_short_sweep_file_fails(tmp_path):
    path = tmp_path / "coarse.txt"
    path.write_text("0.0 0.0 0.0 1.4\n0.02 0.02 0.02 1.4\n")
    with pytest.raises(wm.macro.BenchError):
        wm.read_sweep(str(path))


def test_sweep_file_columns(tmp_path):
    path = tmp_path / "fine.txt"
    path.write_text("0.5 0.5 0.5 1.2 0.5 0.1\n0.6 0.6 0.6 0.0 0.6 1.4\n")
    wwl, q, qb = wm.read_sweep(str(path))
    assert list(wwl) == [0.5, 0.6] and list(q) == [1.2, 0.0] and list(qb) == [0.1, 1.4]


# ============================================================================
# Margin at full level
# ============================================================================
def test_full_margin_known_answer():
    assert wm.full_margin_mv(1.4, 0.9184) == pytest.approx(481.6, abs=1e-9)
    assert wm.full_margin_mv(1.95, 1.2) == pytest.approx(750.0, abs=1e-9)


def test_full_margin_keeps_its_sign():
    assert wm.full_margin_mv(1.4, 1.45) == pytest.approx(-50.0, abs=1e-9)


def test_full_margin_of_nan_fails():
    with pytest.raises(wm.macro.BenchError):
        wm.full_margin_mv(1.4, float("nan"))
    with pytest.raises(wm.macro.BenchError):
        wm.full_margin_mv(0.0, 0.9)


# ============================================================================
# Aging direction
# ============================================================================
def test_aged_for_the_written_zero():
    cells = [os.path.join(ROOT, "cells", f"{name}.spice") for name in ("bitcell8t", "wwl_driver", "column_io")]
    fets = age.load(cells, wm.TOP)
    reads, alters = age.alter_lines(fets, wm.HOLDS)
    assert alters == [
        "alter @m.xcell.xpd0.msky130_fd_pr__nfet_01v8[delvto] = agebase0 + dvt_age",
        "alter @m.xcell.xpu1.msky130_fd_pr__pfet_01v8[delvto] = agebase1 - dvt_age",
    ]
