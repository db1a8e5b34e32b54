# ----------------------------------------------------------------------------
# test_runs.py   Reading signoff sim output and sample statistics
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import runs  # noqa: E402
from runs import RunError  # noqa: E402

NOMINAL = """\
hs_snm sf dvt_age=0.05 temp=0.0 vdd=1.4: cpu_s=2.48, code=5, replica_level_v=1.3081, snm_mv=150.55
hs_snm sf dvt_age=0.05 temp=85.0 vdd=1.95: cpu_s=3.93, code=0, replica_level_v=1.6639, snm_mv=133.82
Not a sign-off. Schematic of bitcell8t; runs in build/drift/picks/spec
"""

ROWS = """\
row hs_snm_mean_tt, met on the schematic: 153.2075 mV (at least 40) at sf dvt_age=0.05, mean of 4 samples
row hs_snm_sigma_tt, measured on the schematic (stretch): 14.79588 mV (no limit) at sf dvt_age=0.05, sigma of 4 samples
row hs_snm_mean_sf, met on the schematic: 153.2075 mV (at least 40) at sf dvt_age=0.05, mean of 4 samples
row keeper_hold, missed on the schematic: 0.85 (at least 0.9) at ff_low_supply
row pattern_aged, met on the schematic: 0 bit errors (at most 0) at fs dvt_age=0.05
"""


# ============================================================================
# Bench lines
# ============================================================================
def test_nominal_figures_by_setting():
    table = runs.nominal_figures(NOMINAL, "hs_snm")
    assert table["sf dvt_age=0.05 temp=0.0 vdd=1.4"]["code"] == 5
    assert table["sf dvt_age=0.05 temp=85.0 vdd=1.95"]["snm_mv"] == pytest.approx(133.82)
    assert table["sf dvt_age=0.05 temp=0.0 vdd=1.4"]["snm_mv"] == pytest.approx(150.55)


def test_failed_bench_line_fails():
    text = ("hs_snm sf dvt_age=0.05: the command of bench hs_snm exited with 1: hs_snm: "
            "SIGNOFF_FORCE_CODE is not a code 0 to 7: '7.0'; see command.log\n")
    with pytest.raises(RunError):
        runs.bench_lines(text, "hs_snm")


def test_missing_bench_fails():
    with pytest.raises(RunError):
        runs.nominal_figures(NOMINAL, "monitor")


def test_garbled_number_fails():
    with pytest.raises(RunError):
        runs.nominal_figures("hs_snm sf: snm_mv=12.3.4\n", "hs_snm")
    with pytest.raises(RunError):
        runs.nominal_figures("hs_snm sf: snm_mv=nan\n", "hs_snm")


# ============================================================================
# Rows
# ============================================================================
def test_rows_status_and_corner_suffix():
    found = runs.rows(ROWS)
    assert set(found) == {"hs_snm_mean", "hs_snm_sigma", "keeper_hold", "pattern_aged"}
    assert found["hs_snm_mean"]["status"] == "met"
    assert found["hs_snm_sigma"]["value"] == pytest.approx(14.79588)
    assert found["keeper_hold"]["status"] == "missed"
    assert found["keeper_hold"]["value"] == pytest.approx(0.85)
    assert found["keeper_hold"]["unit"] == ""
    assert found["pattern_aged"]["unit"] == "bit errors"
    assert found["hs_snm_mean"]["unit"] == "mV"


def test_unmeasured_row_is_kept():
    text = ("row hs_snm_mean_sf, not measured: 1 of 40 runs gave no value: at sf temp=55.0 vdd=1.7 sample 8, "
            "the command of bench hs_snm exited with 1\n")
    assert runs.rows(text)["hs_snm_mean"]["status"] == "not measured"


def test_unreadable_row_fails():
    with pytest.raises(RunError):
        runs.rows("row hs_snm_mean_tt, passed somehow\n")


# ============================================================================
# Samples and statistics
# ============================================================================
def write_samples(folder, values, bench="hs_snm", figure="snm_mv"):
    for index, value in enumerate(values, start=1):
        path = folder / "spec" / bench / f"sf_dvt_age_0.05_sample_{index}"
        path.mkdir(parents=True)
        text = "cpu_s = 2.5\ncode = 3\n" + (f"{figure} = {value}\n" if value is not None else "")
        (path / "command.log").write_text(text)


def test_sample_values_in_sample_order(tmp_path):
    values = [168.21, 133.62, 151.17, 159.83, 140.0, 150.0, 145.0, 155.0, 149.0, 151.0, 170.0]
    write_samples(tmp_path, values)
    assert runs.sample_values(tmp_path, "hs_snm", "snm_mv") == values


def test_sample_without_figure_fails(tmp_path):
    write_samples(tmp_path, [150.0, None, 140.0])
    with pytest.raises(RunError):
        runs.sample_values(tmp_path, "hs_snm", "snm_mv")


def test_no_samples_fails(tmp_path):
    with pytest.raises(RunError):
        runs.sample_values(tmp_path, "hs_snm", "snm_mv")


def test_spread_known_answer():
    # mean 115, sample sigma sqrt(500 / 3) = 12.910, mean - 4 sigma = 63.36
    found = runs.spread([100.0, 110.0, 120.0, 130.0])
    assert found["mean"] == pytest.approx(115.0)
    assert found["sigma"] == pytest.approx(12.90994, abs=1e-4)
    assert found["m4s"] == pytest.approx(63.3602, abs=1e-3)
    assert runs.spread([130.0, 120.0, 110.0, 100.0])["m4s"] == pytest.approx(found["m4s"])


def test_spread_needs_two_samples():
    with pytest.raises(RunError):
        runs.spread([150.0])


def test_goal_minimum(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[goal]]\nfigure = "a_mv"\nvalue = "x"\nmin = 40\n'
                      '[[goal]]\nfigure = "b_mv"\nvalue = "y"\nmin = 50\n')
    assert runs.goal_minimum("a_mv", limits) == 40
    assert runs.goal_minimum("b_mv", limits) == 50
    with pytest.raises(RunError):
        runs.goal_minimum("c_mv", limits)


def test_goal_of_the_locked_limits():
    assert runs.goal_minimum("hs_snm_m4s_sf_mv") == 40
    assert runs.goal_minimum("wm_m4s_ss_mv") == 50
