# ----------------------------------------------------------------------------
# test_crossings.py   Verdicts of crossing runs
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402
from runs import RunError  # noqa: E402

KEEPER = crossings.Case("ff_low_supply", "keeper")
HS_SNM = crossings.Case("sf", "hs_snm", crossings.AGED, 4, "snm_mv", "hs_snm_m4s_sf_mv")


def keeper_text(fraction, status):
    return (f"keeper ff_low_supply: q_hold_min_frac={fraction}, t_hold_ns=2000\n"
            f"row keeper_hold, {status} on the schematic: {fraction} (at least 0.9) at ff_low_supply\n")


def write_samples(folder, values):
    for index, value in enumerate(values, start=1):
        path = folder / "spec" / "hs_snm" / f"sf_dvt_age_0.05_sample_{index}"
        path.mkdir(parents=True)
        (path / "command.log").write_text(f"code = 3\nsnm_mv = {value}\n")


def hs_snm_text(values):
    return (f"hs_snm sf dvt_age=0.05 mismatch: cpu_s=2.5..2.7(sigma 0.1), code=3, "
            f"snm_mv={min(values)}..{max(values)}(sigma 1)\n"
            "row hs_snm_mean_sf, met on the schematic: 100 mV (at least 40) at sf dvt_age=0.05, mean of 4 samples\n")


def test_signoff_row_verdict_is_taken(tmp_path):
    assert crossings.judge(KEEPER, keeper_text(0.99, "met"), tmp_path)["verdict"] == "pass"
    result = crossings.judge(KEEPER, keeper_text(0.85, "missed"), tmp_path)
    assert result["verdict"] == "fail (keeper_hold)"
    assert result["figures"]["q_hold_min_frac"] == "0.85"


def test_mean_minus_four_sigma_passes(tmp_path):
    # mean 115, sigma 12.91, mean - 4 sigma 63.4 against 40
    values = [100.0, 110.0, 120.0, 130.0]
    write_samples(tmp_path, values)
    result = crossings.judge(HS_SNM, hs_snm_text(values), tmp_path)
    assert result["verdict"] == "pass"
    assert result["figures"]["snm_mv mean - 4 sigma"].startswith("63.4")


def test_mean_minus_four_sigma_fails(tmp_path):
    # mean 115, sigma 25.82, mean - 4 sigma 11.7: every row met, the goal not
    values = [80.0, 100.0, 130.0, 150.0]
    write_samples(tmp_path, values)
    result = crossings.judge(HS_SNM, hs_snm_text(values), tmp_path)
    assert result["verdict"] == "fail (mean - 4 sigma)"


def test_unmeasured_row_fails(tmp_path):
    text = ("keeper ff_low_supply: q_hold_min_frac=0.99\n"
            "row keeper_hold, not measured: the deck of bench keeper failed\n")
    assert crossings.judge(KEEPER, text, tmp_path)["verdict"] == "fail (keeper_hold)"


def test_failed_run_is_no_pass(tmp_path):
    text = "keeper ff_low_supply: the deck of bench keeper failed: timestep too small\n"
    with pytest.raises(RunError):
        crossings.judge(KEEPER, text, tmp_path)


def test_mismatch_case_without_samples_fails(tmp_path):
    with pytest.raises(RunError):
        crossings.judge(HS_SNM, hs_snm_text([100.0, 120.0]), tmp_path)


def test_every_case_has_a_unique_name():
    names = [case.name for case in crossings.CASES]
    assert len(names) == len(set(names))
