# ----------------------------------------------------------------------------
# test_drift.py   Grid reading, hold window and re-search rule
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import drift  # noqa: E402
from drift import DriftError  # noqa: E402

POINTS = drift.grid()


def sweep(value, shift=0.05):
    """runs.nominal_figures output of a whole grid sweep at one shift."""
    return {f"sf dvt_age={shift} temp={t:.1f} vdd={v:g}": {"code": value(v, t), "snm_mv": 100.0}
            for v, t in POINTS}


# ============================================================================
# Reading the grid
# ============================================================================
def test_settings_of_a_setting_line():
    assert drift.settings("sf dvt_age=0.05 temp=27.0 vdd=1.55") == {"dvt_age": 0.05, "temp": 27.0, "vdd": 1.55}
    assert drift.point_of("sf dvt_age=0.05 temp=27.0 vdd=1.55") == (1.55, 27)
    assert drift.point_of("sf temp=85.0 vdd=1.4") == (1.4, 85)


def test_garbled_setting_fails():
    for where in ["sf dvt_age 0.05 temp=0.0 vdd=1.4", "dvt_age=0.05 temp=0.0 vdd=1.4", "sf temp=0.0",
                  "sf temp=30.0 vdd=1.4", "sf temp=0.0 vdd=1.5", ""]:
        with pytest.raises((DriftError, drift.runs.RunError)):
            drift.point_of(where)


def test_grid_table_keeps_its_shift():
    figures = {**sweep(lambda v, t: 7), **sweep(lambda v, t: 2 if v > 1.8 else 5, shift=0.0)}
    aged = drift.grid_table(figures, "code", {"dvt_age": 0.05})
    fresh = drift.grid_table(figures, "code", {"dvt_age": 0.0})
    assert set(aged.values()) == {7}
    assert fresh[1.95, 0] == 2 and fresh[1.4, 85] == 5


def test_grid_table_with_a_hole_fails():
    figures = sweep(lambda v, t: 3)
    figures.pop("sf dvt_age=0.05 temp=55.0 vdd=1.7")
    with pytest.raises(DriftError):
        drift.grid_table(figures, "code", {"dvt_age": 0.05})


def test_grid_table_without_the_figure_fails():
    figures = sweep(lambda v, t: 3)
    del figures["sf dvt_age=0.05 temp=0.0 vdd=1.4"]["code"]
    with pytest.raises(DriftError):
        drift.grid_table(figures, "code")


# ============================================================================
# Monotonic SNM over codes
# ============================================================================
def test_monotonic_passes_on_falling_snm():
    nominal = {code: {p: 200.0 - 18.0 * code for p in POINTS} for code in range(8)}
    drift.check_monotonic(nominal)


def test_monotonic_fails_on_a_rise_in_either_pair():
    nominal = {code: {p: 200.0 - 18.0 * code for p in POINTS} for code in range(8)}
    nominal[4][1.7, 55] = nominal[3][1.7, 55] + 2.0
    with pytest.raises(DriftError):
        drift.check_monotonic(nominal)
    nominal = {code: {p: 200.0 - 18.0 * code for p in POINTS} for code in range(8)}
    nominal[0][1.4, 0] = nominal[1][1.4, 0] - 2.0
    with pytest.raises(DriftError):
        drift.check_monotonic(nominal)


def test_monotonic_skips_codes_without_a_lobe():
    # Codes 6 and 7 have lost the held lobe: their negative squares may rise.
    nominal = {code: {p: 120.0 - 20.0 * code for p in POINTS} for code in range(8)}
    nominal[6][1.95, 85], nominal[7][1.95, 85] = -17.4, -16.8
    drift.check_monotonic(nominal)
    # A lobe that comes back at a higher code is a rise, whichever code lost it.
    nominal[7][1.95, 85] = 5.0
    with pytest.raises(DriftError):
        drift.check_monotonic(nominal)
    nominal[6][1.95, 85], nominal[7][1.95, 85] = 5.0, -16.8
    nominal[5][1.95, 85] = -3.0
    with pytest.raises(DriftError):
        drift.check_monotonic(nominal)


# ============================================================================
# Highest holding code and windows
# ============================================================================
def test_highest_holding_code():
    assert drift.highest_holding({6: 30.0, 5: 45.0}, 40) == 5
    assert drift.highest_holding({5: 45.0, 6: 30.0}, 40) == 5
    assert drift.highest_holding({6: 41.0}, 40) == 6
    assert drift.highest_holding({6: 39.9}, 40) == -1
    assert drift.highest_holding({6: 40.0}, 40) == 6


def test_failing_code_below_a_holding_one_is_an_error():
    with pytest.raises(DriftError):
        drift.highest_holding({6: 50.0, 4: 30.0}, 40)
    with pytest.raises(DriftError):
        drift.highest_holding({}, 40)


def test_window_of_a_code():
    ceilings = {(1.4, 0): 6, (1.4, 85): 3, (1.95, 85): 5}
    assert drift.window(4, ceilings) == [(1.4, 0), (1.95, 85)]
    assert drift.window(3, ceilings) == [(1.4, 0), (1.4, 85), (1.95, 85)]
    assert drift.window(7, ceilings) == []


# ============================================================================
# Re-search rule
# ============================================================================
def ceilings_low_hot(limit):
    """Every point holds code 7 except 1.4 V 85 C, which holds `limit`."""
    return {p: (limit if p == (1.4, 85) else 7) for p in POINTS}


def test_box_holds_by_distance():
    picks = {p: 3 for p in POINTS}
    picks[1.4, 0] = 6
    ceilings = ceilings_low_hot(4)
    # code 6 searched at 1.4 V 0 C reaches 1.4 V 85 C only across 85 C
    assert drift.box_holds(picks, ceilings, 0.55, 55)
    assert not drift.box_holds(picks, ceilings, 0.0, 85)


def test_research_rules_known_answer():
    # Code 6 searched at 1.95 V 0 C fails only 0.55 V and 85 C away, so
    # either distance may be large, not both.
    picks = {p: 3 for p in POINTS}
    picks[1.95, 0] = 6
    assert drift.research_rules(picks, ceilings_low_hot(4)) == [(0.45, 85), (0.55, 58)]


def test_research_rules_two_searches():
    # One search fails 85 C away, another 0.55 V away: both distances shrink.
    picks = {p: 3 for p in POINTS}
    picks[1.4, 0] = 6
    picks[1.95, 85] = 6
    assert drift.research_rules(picks, ceilings_low_hot(4)) == [(0.45, 58)]


def test_research_rules_everything_holds():
    picks = {p: 5 for p in POINTS}
    assert drift.research_rules(picks, ceilings_low_hot(6)) == [(0.55, 85)]


def test_research_rules_nothing_holds():
    picks = {p: 5 for p in POINTS}
    assert drift.research_rules(picks, ceilings_low_hot(4)) == []


def test_failing_pairs():
    picks = {(1.4, 0): 6, (1.95, 85): 2}
    ceilings = {(1.4, 0): 7, (1.4, 85): 4}
    assert drift.failing_pairs(picks, ceilings) == [((1.4, 0), (1.4, 85), 6)]


# ============================================================================
# Choosing the mismatch runs
# ============================================================================
def test_first_code_from_nominal():
    nominal = {0: 190.0, 1: 170.0, 2: 150.0, 3: 130.0, 4: 110.0, 5: 90.0}
    # 40 + 4 * 16.2 = 104.8 mV
    assert drift.first_code(list(nominal), nominal, 40) == 4
    assert drift.first_code(list(nominal), {c: v - 100 for c, v in nominal.items()}, 40) == 0


def walk(codes, start, ceiling):
    ran = []

    def holds(code):
        ran.append(code)
        return code <= ceiling

    drift.bracket(codes, start, holds)
    return ran


def test_bracket_walks_down_and_up():
    codes = [0, 1, 2, 3, 4, 5, 6]
    assert walk(codes, 5, 3) == [5, 4, 3]
    assert walk(codes, 2, 3) == [2, 3, 4]
    assert walk(codes, 3, 3) == [3, 4]


def test_bracket_stops_at_the_ends():
    codes = [0, 2, 5]
    assert walk(codes, 5, 7) == [5]
    assert walk(codes, 0, -1) == [0]
    assert walk(codes, 2, -1) == [2, 0]


def test_research_rules_rises_only():
    # Code 6 searched at 1.95 V 85 C fails at 1.4 V 85 C, a supply fall,
    # which no bound on rises can exclude.
    picks = {p: 3 for p in POINTS}
    picks[1.95, 85] = 6
    assert drift.research_rules(picks, ceilings_low_hot(4)) == [(0.45, 85)]
    assert drift.research_rules(picks, ceilings_low_hot(4), rises_only=True) == []
    # Searched at 1.4 V 0 C, it fails after an 85 C rise.
    picks = {p: 3 for p in POINTS}
    picks[1.4, 0] = 6
    assert drift.research_rules(picks, ceilings_low_hot(4), rises_only=True) == [(0.55, 58)]


# ============================================================================
# Joint moves
# ============================================================================
def found(m4s):
    return {"samples": 40, "mean": m4s + 64.0, "sigma": 16.0, "m4s": m4s,
            "picks": {5: 40}, "codes": {4: 40}, "seed": 1, "failures": []}


def test_joint_pairs_known_answer():
    pairs = drift.joint_pairs()
    assert len(pairs) == 36
    assert ((1.4, 0), (1.45, 30)) in pairs and ((1.4, 0), (1.5, 30)) in pairs
    assert ((1.4, 85), (1.5, 85)) in pairs
    # Capped at the grid's top: one use point, listed once
    assert [use for search, use in pairs if search == (1.95, 0)] == [(1.95, 30)]
    assert [use for search, use in pairs if search == (1.85, 55)] == [(1.9, 85), (1.95, 85)]


def test_joint_settings():
    at = dict(drift.joint_at((1.4, 0), (1.5, 30)))
    assert at == {"vdd": "1.5", "temp": "30", "dvt_age": "0.05", "search_vdd": "1.4", "search_temp": "0",
                  "search_dvt_age": "0"}


def test_worst_joint_in_either_order():
    low, high = ((1.4, 0), (1.5, 30)), ((1.55, 55), (1.65, 85))
    assert drift.worst_joint({low: found(45.0), high: found(60.0)}) == low
    assert drift.worst_joint({high: found(60.0), low: found(45.0)}) == low
    assert drift.worst_joint({low: found(60.0), high: found(45.0)}) == high
    failed = {**found(float("-inf")), "seed": None}
    assert drift.worst_joint({low: found(45.0), high: failed}) == high
    with pytest.raises(DriftError):
        drift.worst_joint({})


def test_joint_window():
    small, large = ((1.4, 0), (1.45, 30)), ((1.4, 0), (1.5, 30))
    hot = ((1.85, 85), (1.95, 85))
    assert drift.joint_window({small: found(45.0), large: found(41.0), hot: found(50.0)}, 40) == [(0.1, 30)]
    assert drift.joint_window({small: found(45.0), large: found(39.0), hot: found(50.0)}, 40) == [
        (0.05, 30), (0.1, 0)]
    assert drift.joint_window({small: found(39.0), large: found(45.0)}, 40) == []


def test_counts_of_codes():
    assert drift.counts([5.0, 4.0, 5.0]) == {4: 1, 5: 2}
    for bad in ([4.5], [8.0], [-1.0]):
        with pytest.raises(DriftError):
            drift.counts(bad)


def test_joint_report_names_the_worst():
    joint = {((1.4, 0), (1.5, 30)): found(42.0), ((1.55, 0), (1.65, 30)): found(70.0)}
    text = drift.joint_report(joint, 40)
    assert "Worst joint point: searched at 1.4 V 0 C, used at 1.5 V 30 C, mean - 4 sigma 42.0 mV" in text
    assert "yes, under the 50 mV target" in text
    assert "- 0.1 V and 30 C" in text
