# ----------------------------------------------------------------------------
# test_trim_benefit.py   Trim-benefit table from two hs_snm runs
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import trim_benefit  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, name, mean, sigma, unit="mV", samples=200):
    path = tmp_path / name
    where = f'"sf dvt_age=0.05, mean of {samples} samples"'
    path.write_text(HEADER
                    + f"hs_snm_mean_sf,{where},{mean},{unit},schematic\n"
                    + f"hs_snm_sigma_sf,{where.replace('mean', 'sigma')},{sigma},{unit},schematic\n")
    return str(path)


def test_known_answer(tmp_path):
    mean, sigma = trim_benefit.statistics(values(tmp_path, "a.csv", 72.0, 16.0), "sf")
    assert (mean, sigma) == (72.0, 16.0)
    assert trim_benefit.margin(mean, sigma) == pytest.approx(8.0)


def test_table_marks_each_run(tmp_path):
    forced = trim_benefit.statistics(values(tmp_path, "f.csv", 72.0, 16.0), "sf")
    picked = trim_benefit.statistics(values(tmp_path, "p.csv", 146.0, 16.0), "sf")
    lines = trim_benefit.table(forced, picked).splitlines()
    assert "missed" in lines[2] and "8.0" in lines[2]
    assert "met" in lines[3] and "82.0" in lines[3]
    # swapped inputs swap the verdicts
    lines = trim_benefit.table(picked, forced).splitlines()
    assert "met" in lines[2] and "missed" in lines[3]


def test_missing_row_fails(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text(HEADER + 'hs_snm_mean_sf,"sf, mean of 200 samples",72,mV,schematic\n')
    with pytest.raises(trim_benefit.TrimError):
        trim_benefit.statistics(str(path), "sf")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(trim_benefit.TrimError):
        trim_benefit.statistics(values(tmp_path, "g.csv", "abc", 16.0), "sf")


def test_too_few_samples_fails(tmp_path):
    with pytest.raises(trim_benefit.TrimError):
        trim_benefit.statistics(values(tmp_path, "s.csv", 72.0, 16.0, samples=20), "sf")


def test_missing_file_fails(tmp_path):
    with pytest.raises(trim_benefit.TrimError):
        trim_benefit.statistics(str(tmp_path / "none.csv"), "sf")
