# ----------------------------------------------------------------------------
# test_model.py   Failure model, its bench's arithmetic and the check
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import failure_model as fm  # noqa: E402
import macro  # noqa: E402
import model as bench  # noqa: E402
import model_check  # noqa: E402
from runs import RunError  # noqa: E402

TEN_YEARS_S = 10 * 365.25 * 24 * 3600


def plane(level, shift):
    return 0.3 + 0.2 * level - 0.1 * level ** 2 - 0.8 * shift + 0.05 * shift * level


def grid():
    levels = np.tile(np.linspace(1.2, 1.4, 8), 2)
    shifts = np.repeat([0.0, 0.1], 8)
    return levels, shifts, plane(levels, shifts)


# ============================================================================
# Surface fit
# ============================================================================
def test_quadratic_surface_fitted_back_exactly():
    surface = fm.fit_surface(*grid())
    assert surface(1.31, 0.05) == pytest.approx(plane(1.31, 0.05), abs=1e-9)
    assert fm.fit_residual(surface, *grid()) < 1e-9


def test_surface_slopes_have_their_signs():
    surface = fm.fit_surface(*grid())
    assert surface.slope_shift(1.3, 0.05) == pytest.approx(-0.8 + 0.05 * 1.3, abs=1e-6)
    assert surface.slope_level(1.3, 0.05) == pytest.approx(0.2 - 0.2 * 1.3 + 0.05 * 0.05, abs=1e-6)


def test_one_shift_cannot_fit_a_shift_term():
    levels, shifts, margins = grid()
    with pytest.raises(fm.ModelError, match="cannot fix"):
        fm.fit_surface(levels[:8], shifts[:8], margins[:8])


def test_two_levels_cannot_fit_a_quadratic():
    levels = np.array([1.2, 1.4, 1.2, 1.4])
    shifts = np.array([0.0, 0.0, 0.1, 0.1])
    with pytest.raises(fm.ModelError, match="cannot fix"):
        fm.fit_surface(levels, shifts, plane(levels, shifts))


def test_garbled_fit_input_fails():
    levels, shifts, margins = grid()
    margins[3] = float("nan")
    with pytest.raises(fm.ModelError):
        fm.fit_surface(levels, shifts, margins)
    with pytest.raises(fm.ModelError):
        fm.fit_surface(levels, shifts, ["a"] * len(levels))
    with pytest.raises(fm.ModelError):
        fm.fit_surface(levels, shifts[:-1], margins)
    with pytest.raises(fm.ModelError):
        fm.fit_surface([], [], [])


# ============================================================================
# Mismatch
# ============================================================================
def test_central_difference_and_its_sign():
    assert fm.sensitivity(0.100, 0.104, 0.01) == pytest.approx(0.2)
    assert fm.sensitivity(0.104, 0.100, 0.01) == pytest.approx(-0.2)
    with pytest.raises(fm.ModelError):
        fm.sensitivity(0.1, 0.1, 0.0)


def test_root_sum_square():
    assert fm.sigma_rss([1.0, 2.0], [0.03, 0.04]) == pytest.approx(math.hypot(0.03, 0.08))
    assert fm.sigma_rss([-1.0, 2.0], [0.03, 0.04]) == pytest.approx(math.hypot(0.03, 0.08))
    with pytest.raises(fm.ModelError):
        fm.sigma_rss([1.0, 2.0], [0.03])
    with pytest.raises(fm.ModelError):
        fm.sigma_rss([1.0], [-0.03])


def test_threshold_sigma_from_table_and_by_area():
    table = {("nfet", 0.84, 1.0): 0.00536, ("nfet", 0.84, 0.15): 0.0223, ("pfet", 0.42, 0.15): 0.0226}
    assert fm.sigma_vth(table, "nfet", 0.84, 0.15) == pytest.approx(0.0223)
    # four times the nearest length's area halves its sigma
    assert fm.sigma_vth(table, "nfet", 0.84, 4.0) == pytest.approx(0.00268)
    assert fm.sigma_vth(table, "nfet", 3.36, 0.15) == pytest.approx(0.01115)
    with pytest.raises(fm.ModelError):
        fm.sigma_vth({("pfet", 0.42, 0.15): 0.0226}, "nfet", 0.84, 0.8)


def test_project_table_has_the_cell_sizes():
    table = fm.read_mismatch_table(bench.MISMATCH_TABLE)
    for size in [("nfet", 0.84, 0.8), ("nfet", 0.84, 0.15), ("pfet", 0.42, 0.15), ("pfet", 2.0, 0.15)]:
        assert size in table


def test_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text("device,w_um,l_um,vth_sigma_v\nnfet,0.84,0.15,twenty\n")
    with pytest.raises(fm.ModelError):
        fm.read_mismatch_table(path)
    path.write_text("device,w_um\nnfet,0.84\n")
    with pytest.raises(fm.ModelError):
        fm.read_mismatch_table(path)
    with pytest.raises(OSError):
        fm.read_mismatch_table(tmp_path / "absent.csv")


# ============================================================================
# Failure and yield
# ============================================================================
def test_tail_probability_known_value():
    # Phi(-3) = 1.3499e-3; a factor of 2 in sigma would give Phi(-1.5) = 0.067.
    assert fm.fail_probability(100.0, 20.0, 40.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert fm.fail_probability(100.0, 10.0, 40.0) == pytest.approx(9.866e-10, rel=1e-3)


def test_tail_above_the_mean_is_the_larger_side():
    assert fm.fail_probability(40.0, 20.0, 100.0) == pytest.approx(1 - 1.3499e-3, rel=1e-4)


def test_tail_needs_a_positive_sigma():
    with pytest.raises(fm.ModelError):
        fm.fail_probability(100.0, 0.0, 40.0)
    with pytest.raises(fm.ModelError):
        fm.fail_probability(float("nan"), 10.0, 40.0)


def test_quantile_known_value():
    assert fm.quantile(100.0, 10.0, 0.001) == pytest.approx(100.0 - 30.9023, abs=1e-3)
    with pytest.raises(fm.ModelError):
        fm.quantile(100.0, 10.0, 1.5)


def test_bit_failure_either_order():
    assert fm.bit_failure(1e-3, 2e-3) == pytest.approx(1 - 0.999 * 0.998)
    assert fm.bit_failure(2e-3, 1e-3) == pytest.approx(1 - 0.999 * 0.998)
    with pytest.raises(fm.ModelError):
        fm.bit_failure(-0.1, 0.0)


def test_yield_of_n_bits():
    assert fm.yield_bits(1e-4, 16384) == pytest.approx((1 - 1e-4) ** 16384, rel=1e-9)
    assert fm.yield_bits(1e-4, 16384) == pytest.approx(0.19430, abs=1e-4)
    assert 1 - fm.yield_bits(1e-12, 16384) == pytest.approx(1.6384e-8, rel=1e-6)
    assert fm.yield_bits(1.0, 3) == 0.0
    for p, n in [(1.2, 10), (0.1, 0), (0.1, 2.5)]:
        with pytest.raises(fm.ModelError):
            fm.yield_bits(p, n)


# ============================================================================
# vmin
# ============================================================================
def test_vmin_interpolates_the_crossing():
    assert fm.vmin([1.0, 1.2, 1.4], [-10.0, 10.0, 30.0]) == pytest.approx(1.1)
    assert fm.vmin([1.4, 1.0, 1.2], [30.0, -10.0, 10.0]) == pytest.approx(1.1)


def test_vmin_takes_the_crossing_below_every_pass():
    assert fm.vmin([1.0, 1.2, 1.4, 1.6], [-10.0, 10.0, -5.0, 30.0]) == pytest.approx(1.4 + 0.2 * 5 / 35)


def test_vmin_outside_the_fit_supplies_fails():
    with pytest.raises(fm.ModelError, match="still pass"):
        fm.vmin([1.0, 1.2], [5.0, 10.0])
    with pytest.raises(fm.ModelError, match="fail at the highest"):
        fm.vmin([1.0, 1.2], [5.0, -10.0])
    with pytest.raises(fm.ModelError):
        fm.vmin([1.0], [5.0])


def test_yield_slack_known_value():
    # 0.99 over 272 bits leaves 3.695e-5 a bit, 3.963 sigmas
    assert fm.yield_slack(fm.fail_probability(100.0, 10.0, 40.0), 272, 0.99) == pytest.approx(6 - 3.963, abs=2e-3)
    assert fm.yield_slack(0.0, 272, 0.99) == pytest.approx(40 - 3.963, abs=2e-3)
    assert fm.yield_slack(1e-3, 272, 0.99) < 0
    with pytest.raises(fm.ModelError):
        fm.yield_slack(1e-3, 0, 0.99)


def test_slack_takes_the_worse_margin_either_way():
    good = {"mean": 200.0, "sigma": 10.0}
    poor = {"mean": 100.0, "sigma": 20.0}
    # p_hs of a poor half-select is Phi(-3); p_wm of a poor write Phi(-2.5)
    assert bench.slack(poor, good) == pytest.approx(3.0 - 3.963, abs=2e-3)
    assert bench.slack(good, poor) == pytest.approx(2.5 - 3.963, abs=2e-3)


# ============================================================================
# BTI power law
# ============================================================================
def test_power_law_round_trip():
    k = fm.bti_k(0.05, TEN_YEARS_S, 1 / 6)
    assert fm.bti_shift(TEN_YEARS_S, k, 1 / 6) == pytest.approx(0.05)
    assert fm.bti_time(0.05, k, 1 / 6) == pytest.approx(TEN_YEARS_S)
    assert fm.bti_shift(TEN_YEARS_S / 64, k, 1 / 6) == pytest.approx(0.025)


def test_interval_to_grow_by_a_step():
    k = fm.bti_k(0.05, TEN_YEARS_S, 1 / 6)
    # from 50 to 60 mV takes (1.2^6 - 1) times the first 50 mV
    assert fm.bti_interval(0.05, 0.01, k, 1 / 6) == pytest.approx((1.2 ** 6 - 1) * TEN_YEARS_S)
    with pytest.raises(fm.ModelError):
        fm.bti_interval(0.05, 0.0, k, 1 / 6)
    with pytest.raises(fm.ModelError):
        fm.bti_k(0.05, TEN_YEARS_S, 1.5)


# ============================================================================
# Bench arithmetic
# ============================================================================
def synthetic_cell(held, other):
    levels = np.linspace(1.2, 1.4, 8)
    fit = [(levels[c], s, other(levels[c], s), held(levels[c], s)) for s in bench.FIT_SHIFTS for c in bench.CODES]
    sens = [{c: {n: 0.0 for n in bench.LATCH} for c in bench.SENS_CODES} for _ in bench.FIT_SHIFTS]
    for c in bench.SENS_CODES:
        sens[0][c]["xpd1"], sens[1][c]["xpd1"] = -0.4, -0.6
    level_sens = {c: {d: 0.0 for d in bench.DRIVER} for c in bench.CODES}
    return {"levels": levels, "fit": np.array(fit), "sens": sens, "level_sens": level_sens}


SIGMAS = {"latch": {n: 0.01 for n in bench.LATCH}, "driver": {d: 0.01 for d in bench.DRIVER}}


def test_half_select_mean_is_the_smaller_lobe_either_way():
    shrinking = lambda level, shift: 0.3 - 0.1 * level - 1.0 * shift  # noqa: E731
    steady = lambda level, shift: 0.5 - 0.2 * level  # noqa: E731
    held_small = bench.half_select(synthetic_cell(shrinking, steady), 3, 0.05, SIGMAS)
    other_small = bench.half_select(synthetic_cell(steady, shrinking), 3, 0.05, SIGMAS)
    level = np.linspace(1.2, 1.4, 8)[3]
    assert held_small["mean"] == pytest.approx(1000 * shrinking(level, 0.05), abs=1e-6)
    assert other_small["mean"] == pytest.approx(1000 * shrinking(level, 0.05), abs=1e-6)


def test_half_select_sigma_interpolates_the_sensitivity():
    cell = synthetic_cell(lambda level, shift: 0.3 - shift, lambda level, shift: 0.5 + 0 * level)
    # held lobe flat in level, xpd1 at -0.5 mV/mV at 50 mV, 10 mV sigma
    assert bench.half_select(cell, 3, 0.05, SIGMAS)["sigma"] == pytest.approx(5.0, abs=1e-6)


def test_write_margin_is_level_minus_flip():
    cell = synthetic_cell(lambda level, shift: 0.3 - shift, lambda level, shift: 0.5 + 0 * level)
    write = {"flips": np.array([0.80, 0.90]),
             "sens": [{n: 0.0 for n in bench.LATCH} for _ in bench.FIT_SHIFTS]}
    margin = bench.write_margin(cell, write, 0, 0.05, SIGMAS)
    assert margin["mean"] == pytest.approx(1000 * (1.2 - 0.85))
    # only the level term, which counts one for one, with a zero level spread
    assert margin["sigma"] == pytest.approx(0.0, abs=1e-9)


def test_threshold_moves_raise_the_magnitude():
    nfet = bench.moved("m.x.n", "nfet", "base", 1, ["op"])
    pfet = bench.moved("m.x.p", "pfet", "base", 1, ["op"])
    assert f"base + {bench.STEP_V}" in nfet[2] and f"base - {bench.STEP_V}" in pfet[2]
    assert f"base - {bench.STEP_V}" in bench.moved("m.x.n", "nfet", "base", -1, ["op"])[2]
    assert nfet[-1].endswith("= $base")


def test_cell_sizes_read_from_the_netlist():
    sizes = bench.device_sizes(os.path.join(ROOT, "cells", "bitcell8t.spice"), "bitcell8t")
    assert sizes["xpd0"] == ("nfet", 0.84, 0.80)
    assert sizes["xpu1"] == ("pfet", 0.42, 0.15)
    assert sizes["xpg0"] == ("nfet", 0.84, 0.15)


def test_cell_without_sizes_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c a b\nXPD0 a b 0 0 sky130_fd_pr__nfet_01v8 W=0.84\n.ends c\n")
    with pytest.raises(macro.BenchError, match="W and L"):
        bench.device_sizes(str(path), "c")
    with pytest.raises(macro.BenchError, match="no .subckt"):
        bench.device_sizes(str(path), "bitcell8t")


# ============================================================================
# Check statistics
# ============================================================================
def test_transistor_statistics_known_values():
    values = np.concatenate([np.full(500, 100.0), np.full(499, 120.0), [30.0]])
    stats = model_check.transistor(values, 40.0)
    assert stats["samples"] == 1000 and stats["below"] == 1
    assert stats["mean"] == pytest.approx((50000 + 59880 + 30) / 1000)
    with pytest.raises(RunError):
        model_check.transistor([float("nan"), 1.0], 40.0)


def test_model_count_is_samples_times_tail():
    stats = model_check.model(100.0, 20.0, 40.0, 1000)
    assert stats["below"] == pytest.approx(1.3499, rel=1e-3)
    assert stats["quantile"] == pytest.approx(100 - 61.8046, abs=1e-3)


def test_mixture_of_codes():
    per_code = {3: (150.0, 10.0), 4: (130.0, 10.0)}
    one = model_check.mixture(per_code, {4: 10}, 40.0)
    assert one["mean"] == pytest.approx(130.0) and one["sigma"] == pytest.approx(10.0)
    assert one["quantile"] == pytest.approx(130 - 30.9023, abs=1e-3)
    both = model_check.mixture(per_code, {3: 5, 4: 5}, 40.0)
    assert both["mean"] == pytest.approx(140.0)
    assert both["sigma"] == pytest.approx(math.sqrt(100 + 100))
    with pytest.raises(RunError, match="code 5"):
        model_check.mixture(per_code, {5: 10}, 40.0)


def test_step_shift_and_interval():
    assert fm.step_shift(0.0174, -0.456) == pytest.approx(0.03816, rel=1e-3)
    with pytest.raises(fm.ModelError):
        fm.step_shift(0.0174, 0.456)
    # a step of 25 mV from a fresh cell: (25/50)^6 of ten years
    assert fm.search_interval(0.025) == pytest.approx(TEN_YEARS_S / 64)


def test_aging_step_of_a_synthetic_cell():
    # 20 mV of margin a code, 0.5 mV lost per mV of shift: 40 mV a step
    levels = np.linspace(1.2, 1.4, 8)
    per_volt = 0.020 / (levels[1] - levels[0])
    cell = synthetic_cell(lambda level, shift: 0.5 - per_volt * (level - 1.2) - 0.5 * shift,
                          lambda level, shift: 0.9 + 0 * level)
    assert bench.aging_step(cell, 4) == pytest.approx(0.040, rel=1e-6)
    assert bench.aging_step(cell, 0) == pytest.approx(0.040, rel=1e-6)


def test_count_sentence():
    assert model_check.counted(0, 8.1e-08) == "No sample fell below the limit, where the model expects 8.1e-08."
    assert model_check.counted(2, 1.5) == "2 samples fell below the limit, where the model expects 1.5."


# ============================================================================
# Replica pick
# ============================================================================
LEVELS = np.linspace(1.0, 1.35, 8)


def test_one_cell_clears_with_its_own_tail():
    # one cell, no level spread: P(clear at c) = Phi((trip - L_c) / sigma)
    pick = fm.pick_probabilities(LEVELS, np.zeros(8), 1.30, 0.02, 1)
    clear_7 = norm_cdf((1.30 - 1.35) / 0.02)
    clear_6 = norm_cdf((1.30 - 1.30) / 0.02)
    assert pick[7] == pytest.approx(clear_7, rel=1e-6)
    assert pick[6] == pytest.approx(clear_6 - clear_7, rel=1e-6)
    assert pick.sum() == pytest.approx(1.0)


def test_sixteen_cells_pick_lower_than_one():
    one = fm.pick_probabilities(LEVELS, np.zeros(8), 1.30, 0.02, 1)
    sixteen = fm.pick_probabilities(LEVELS, np.zeros(8), 1.30, 0.02, 16)
    assert sixteen[6] == pytest.approx(0.5 ** 16 - norm_cdf(-2.5) ** 16, rel=1e-6)
    assert np.dot(sixteen, range(8)) < np.dot(one, range(8)) - 0.5


def test_level_spread_adds_to_one_cells_spread():
    # one cell: the trip less the level is Gaussian with both spreads
    pick = fm.pick_probabilities(LEVELS, np.full(8, 0.015), 1.30, 0.02, 1)
    assert pick[7] == pytest.approx(norm_cdf(-0.05 / 0.025), rel=1e-6)
    assert pick[6] == pytest.approx(0.5 - norm_cdf(-0.05 / 0.025), rel=1e-6)


def test_level_spread_is_common_to_the_row():
    # sixteen cells against one integral over the driver's error
    from scipy import integrate
    from scipy.stats import norm
    clear_6, _ = integrate.quad(lambda e: norm.pdf(e, 0, 0.015) * norm.cdf((1.30 - 1.30 - e) / 0.02) ** 16,
                                -0.15, 0.15)
    clear_7, _ = integrate.quad(lambda e: norm.pdf(e, 0, 0.015) * norm.cdf((1.30 - 1.35 - e) / 0.02) ** 16,
                                -0.15, 0.15)
    pick = fm.pick_probabilities(LEVELS, np.full(8, 0.015), 1.30, 0.02, 16)
    assert pick[7] == pytest.approx(clear_7, rel=1e-4)
    assert pick[6] == pytest.approx(clear_6 - clear_7, rel=1e-4)
    # a shared error clears more rows than independent ones would
    assert clear_6 > norm_cdf(0.0) ** 16 * 10


def test_no_trip_clears_at_the_top():
    assert list(fm.pick_probabilities(LEVELS, np.zeros(8), None, None, 16)) == [0] * 7 + [1]


def test_pick_inputs_that_fail():
    with pytest.raises(fm.ModelError, match="rise"):
        fm.pick_probabilities(LEVELS[::-1], np.zeros(8), 1.3, 0.02, 16)
    with pytest.raises(fm.ModelError, match="negative"):
        fm.pick_probabilities(LEVELS, np.full(8, -0.01), 1.3, 0.02, 16)
    with pytest.raises(fm.ModelError, match="positive"):
        fm.pick_probabilities(LEVELS, np.zeros(8), 1.3, 0.0, 16)
    with pytest.raises(fm.ModelError, match="one level"):
        fm.pick_probabilities(LEVELS, np.zeros(7), 1.3, 0.02, 16)
    with pytest.raises(fm.ModelError):
        fm.pick_probabilities(LEVELS, np.zeros(8), float("nan"), 0.02, 16)


def test_guard_moves_the_picks_down_and_floors_at_zero():
    pick = np.array([0.1, 0.2, 0.3, 0.4, 0, 0, 0, 0])
    assert list(fm.guarded_probabilities(pick, 1)) == pytest.approx([0.3, 0.3, 0.4, 0, 0, 0, 0, 0])
    assert list(fm.guarded_probabilities(pick, 0)) == pytest.approx(list(pick))
    with pytest.raises(fm.ModelError):
        fm.guarded_probabilities(pick, -1)


def test_mixture_known_answer_either_order():
    assert fm.mixture([150.0, 130.0], [10.0, 10.0], [0.5, 0.5]) == pytest.approx((140.0, math.sqrt(200.0)))
    assert fm.mixture([130.0, 150.0], [10.0, 10.0], [0.5, 0.5]) == pytest.approx((140.0, math.sqrt(200.0)))
    assert fm.mixture([150.0, 130.0], [10.0, 10.0], [1.0, 0.0]) == pytest.approx((150.0, 10.0))
    p = fm.mixture_fail_probability([100.0, 60.0], [20.0, 10.0], [0.5, 0.5], 40.0)
    assert p == pytest.approx(0.5 * norm_cdf(-3.0) + 0.5 * norm_cdf(-2.0))
    with pytest.raises(fm.ModelError, match="add up"):
        fm.mixture([150.0, 130.0], [10.0, 10.0], [0.5, 0.4])
    with pytest.raises(fm.ModelError):
        fm.mixture([150.0], [10.0, 10.0], [0.5, 0.5])


def norm_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


# ============================================================================
# Replica trip from its sweeps
# ============================================================================
def write_sweep(path, wwl, q, qb):
    rows = np.column_stack([wwl, wwl, wwl, q, wwl, qb])
    np.savetxt(path, rows)


def replica_files(folder, trip, sens):
    """Sweeps whose QB falls below Q at `trip`, and moved sweeps shifted by
    sens * step for each device."""
    def sweep(name, at, start, stop, step):
        wwl = np.arange(start, stop + step / 2, step)
        held = at - wwl
        write_sweep(folder / f"{name}.txt", wwl, 0.7 - held / 2, 0.7 + held / 2)
    sweep("trip_coarse", trip, 0.0, 2.0, 0.02)
    sweep("trip_nominal", trip, trip - 0.05, trip + 0.01, 0.001)
    sweep("trip_ramp", trip + 0.004, trip - 0.08, trip + 0.06, 0.001)
    for n in bench.LATCH:
        for tag, sign in (("p", 1), ("m", -1)):
            sweep(f"trip_{n}_{tag}", trip + 0.004 + sign * sens.get(n, 0.0) * bench.STEP_V,
                  trip - 0.08, trip + 0.06, 0.001)


def test_replica_trip_and_sensitivity_known_answer(tmp_path):
    replica_files(tmp_path, 1.3165, {"xpu1": -1.5, "xpd0": 0.8})
    replica = bench.read_replica(str(tmp_path), "ngspice CPU time (seconds) = 0.40")
    assert replica["trip"] == pytest.approx(1.3165, abs=2e-4)
    assert replica["ramp_lag"] == pytest.approx(0.004, abs=3e-4)
    assert replica["sens"]["xpu1"] == pytest.approx(-1.5, abs=0.05)
    assert replica["sens"]["xpd0"] == pytest.approx(0.8, abs=0.05)
    assert replica["sens"]["xpg0"] == pytest.approx(0.0, abs=0.05)


def test_replica_that_holds_to_the_top_has_no_trip(tmp_path):
    wwl = np.arange(0.0, 2.0, 0.02)
    write_sweep(tmp_path / "trip_coarse.txt", wwl, np.full(wwl.size, 0.1), np.full(wwl.size, 1.3))
    replica = bench.read_replica(str(tmp_path), "ngspice CPU time (seconds) = 0.10")
    assert replica["trip"] is None and replica["sens"] is None


def test_replica_sweeps_that_fail(tmp_path):
    with pytest.raises(OSError):
        bench.read_replica(str(tmp_path), "ngspice CPU time (seconds) = 0.10")
    wwl = np.arange(0.0, 2.0, 0.02)
    # starts holding 1, not 0
    write_sweep(tmp_path / "trip_coarse.txt", wwl, np.full(wwl.size, 1.3), np.full(wwl.size, 0.1))
    with pytest.raises(macro.BenchError, match="holding 0"):
        bench.read_replica(str(tmp_path), "ngspice CPU time (seconds) = 0.10")
    (tmp_path / "trip_coarse.txt").write_text("garbled\n")
    with pytest.raises(ValueError):
        bench.read_replica(str(tmp_path), "ngspice CPU time (seconds) = 0.10")


# ============================================================================
# Comparison point
# ============================================================================
def test_compare_level_lies_between_two_codes():
    cell = synthetic_cell(lambda level, shift: 0.3 - shift, lambda level, shift: 0.5 + 0 * level)
    levels = cell["levels"]
    assert bench.compare_level(cell, 3) == pytest.approx((levels[3] + levels[4]) / 2)
    assert bench.compare_level(cell, 7) == pytest.approx((levels[6] + levels[7]) / 2)
    assert bench.compare_level(cell, 0) == pytest.approx((levels[0] + levels[1]) / 2)


def test_tail_point_lands_at_mean_less_four_sigma():
    # held lobe -0.5 per volt of level, xpd1 at -0.5 at 50 mV, 10 mV sigmas
    cell = synthetic_cell(lambda level, shift: 0.9 - 0.5 * level - shift, lambda level, shift: 0.9 + 0 * level)
    for c in bench.CODES:
        cell["level_sens"][c]["xpu"] = 1.0
    level = bench.compare_level(cell, 3)
    point = bench.tail_point(cell, level, 0.05, SIGMAS)
    # sigma_M^2 = (0.5 * 10)^2 + (0.5 * 10)^2 mV^2
    assert point["sigma_mv"] == pytest.approx(math.sqrt(50.0), rel=1e-6)
    # xpd1 raises, which the negative sensitivity makes worse; the level rises
    assert point["latch"]["xpd1"] == pytest.approx(4 * 0.01 ** 2 * 0.5 / (math.sqrt(50.0) / 1000), rel=1e-6)
    assert point["level"] - level == pytest.approx(point["latch"]["xpd1"], rel=1e-6)
    held = 1000 * (0.9 - 0.5 * level - 0.05)
    assert bench.tail_model(cell, level, 0.05, point) == pytest.approx(held - 4 * math.sqrt(50.0), abs=1e-6)


# ============================================================================
# The model against the transistors, from kept sessions
# ============================================================================
# hs_snm rows at 50 mV, 200 samples, static butterfly (the CI run of commit
# 0c14eb7, whose circuits the kept sessions were made with): mean and sigma
# in mV
HS_ROWS = {"tt": (218.21145, 16.79036), "sf": (153.6761, 16.53151)}
# model figures of the same sessions, as the bench printed them
KNOWN = {"tt": {"hs_m4s_model_mv": 149.50, "hs_error_mv": 0.41, "hs_tail_error_mv": 0.29},
         "sf": {"hs_m4s_model_mv": 88.94, "hs_error_mv": 0.34, "hs_tail_error_mv": 0.06}}
LIMIT_MV = 15.0


def case(corner):
    return bench.load(os.path.join(ROOT, "tests", "cases", f"model_{corner}.json"))


def printed(data, sigmas):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in bench.figures(data, sigmas))}


def goal_error(values, corner):
    mean, sigma = HS_ROWS[corner]
    return values["hs_m4s_model_mv"] - (mean - 4 * sigma)


@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_kept_sessions_give_the_printed_figures(corner):
    values = printed(*case(corner))
    for name, known in KNOWN[corner].items():
        assert values[name] == pytest.approx(known, abs=0.011)
    assert abs(goal_error(values, corner)) < 8.0


@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_mean_30mv_off_fails_both_comparisons(corner):
    data, sigmas = case(corner)
    data["cell"]["fit"][:, 2:] += 0.030
    values = printed(data, sigmas)
    assert values["hs_error_mv"] > LIMIT_MV
    assert abs(goal_error(values, corner)) > LIMIT_MV


@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_sensitivities_halved_fail_the_tail_and_the_goal(corner):
    data, sigmas = case(corner)
    cell = data["cell"]
    for per_shift in cell["sens"]:
        for per_code in per_shift.values():
            for name in per_code:
                per_code[name] /= 2
    for per_code in cell["level_sens"].values():
        for name in per_code:
            per_code[name] /= 2
    values = printed(data, sigmas)
    assert values["hs_tail_error_mv"] > LIMIT_MV
    assert abs(goal_error(values, corner)) > LIMIT_MV
    # the nominal comparison has no sigma in it
    assert values["hs_error_mv"] == pytest.approx(KNOWN[corner]["hs_error_mv"], abs=0.011)


@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_threshold_sigmas_halved_fail_the_goal(corner):
    data, sigmas = case(corner)
    for group in sigmas.values():
        for name in group:
            group[name] /= 2
    values = printed(data, sigmas)
    assert abs(goal_error(values, corner)) > LIMIT_MV
    # the tail point was run with the true sigmas, and only sensitivities
    # enter the model's value there
    assert values["hs_tail_error_mv"] == pytest.approx(KNOWN[corner]["hs_tail_error_mv"], abs=0.011)


def test_kept_sessions_that_fail(tmp_path):
    with pytest.raises(OSError):
        bench.load(str(tmp_path / "missing.json"))
    (tmp_path / "garbled.json").write_text("{\"cell\": 3}")
    with pytest.raises(macro.BenchError, match="unreadable"):
        bench.load(str(tmp_path / "garbled.json"))
    (tmp_path / "cut.json").write_text("{\"cell\": {\"levels\": [1, 2")
    with pytest.raises(macro.BenchError, match="unreadable"):
        bench.load(str(tmp_path / "cut.json"))


def test_nominal_pick_is_the_highest_code_below_the_trip():
    cell = {"levels": np.linspace(1.0, 1.35, 8)}
    assert bench.nominal_pick(cell, {"trip": 1.31}) == 6
    assert bench.nominal_pick(cell, {"trip": 1.2999}) == 5
    assert bench.nominal_pick(cell, {"trip": 0.9}) == 0
    assert bench.nominal_pick(cell, {"trip": None}) == 7


@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_two_phase_write_margin_is_the_full_level(corner):
    data, sigmas = case(corner)
    single = bench.margins(data, sigmas)
    hs, write = bench.margins_two_phase(data, sigmas)
    cell = data["cell"]
    flip = bench.interpolate(data["write"]["flips"], bench.COMPARE_SHIFT)
    assert write["mean"] == pytest.approx(1000 * (cell["levels"][7] - flip))
    assert write["mean"] > single[1]["mean"] + 50
    # phase I is the single-phase write, so its half-select is the same
    assert hs["mean"] == pytest.approx(single[0]["mean"])
    assert hs["p_fail"] == pytest.approx(single[0]["p_fail"])
    assert bench.slack(hs, write) >= bench.slack(*single)
